MEGRA residue error, 33 inputs across +-0.6 V

.include lib/residue.sp
.end
