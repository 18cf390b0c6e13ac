MEGRA residue error with PHI2 10 ns longer

* Separates settling from the static error: the same inputs as the residue
* bench, with the amplify phase and the period stretched by 10 ns.
.include lib/residue.sp
.param phase2_extra = 10n
.end
