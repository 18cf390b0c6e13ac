Design failures
===============

Each failure met while building the stage, with its cause and its fix. The figures
are from the schematic, from one bench at one corner (``signoff sim``) while the
block was designed, so they describe the circuit as it was then. The figures of the
current design are in the README, from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - Every logic output sat at the bridge's unknown level (VDDD/2) whenever its
       comparator input was high.
     - SPICE node names are not case sensitive, so the bridge's analog input ``A0``
       and its digital output ``a0`` were one node.
     - The digital nodes inside ``spice/logic.sp`` carry an ``l_`` prefix.
   * - The CMFB fast start ended after one clock instead of two.
     - The input bridge had separate low and high thresholds, so every PHI1 edge went
       0, X, 1 in the logic, and Verilog counts 0 to X and X to 1 as two rising edges.
     - One threshold at VDDD/2 for every input bridge.
   * - OTA gain was 62 dB at the slow hot corner.
     - Cascodes and folding sources sat in triode, and short devices had little output resistance.
     - Longer devices (0.5 to 1 um), a higher VCASP, and cascode biases from replica stacks in the bias cell.
   * - The first CMFB arrangement gave positive common-mode feedback.
     - CMC on the first stage's sinks, followed by the inverting second stage.
     - CMC drives a PMOS mirror (MCM into MCD) that feeds small sources at the folding nodes, so one loop sets both stages.
   * - A common-mode pole near 40 MHz.
     - About 1 pF of gate on the mirror node, with long CMC-controlled sources.
     - Short M3C devices behind a 2:1 mirror.
   * - The AC operating point latched, or the summing nodes moved by 0.1 to 0.2 V.
     - Gate leakage of up to 1 nA through DC paths of 10 GOhm and more.
     - 10 MOhm on the summing nodes, and a 1 MOhm path from each output, shifted by VCM - VCTRL, to CMC.
   * - The common-mode loop gain came out inverted when the loop was broken in the CMFB path.
     - The input pair and Cf close a second, positive common-mode path that then sat outside the break.
     - The CM loop is broken at the OTA outputs, ahead of the CMFB and Cf.
   * - A common-mode resonance near 750 kHz, with 46 to 50 degrees of margin.
     - The output common mode coupled into shared bias lines (VBN through the sinks' Cgd, VBP, VCASP).
     - A local VBN2 for the output sinks, and 0.5 pF of decoupling on VBN, VBP, VCASP and VCASN.
   * - The fast start could not hold the outputs.
     - Small switches fought the OTA's second stage.
     - The sense capacitors are cut off from the outputs by series switches while FAST is high.
   * - The bias took about 120 ns to start.
     - 10 uA diodes charged picofarads of gate.
     - A 25 uA core, shorter folding sources and a stronger start-up device. The reference still overshoots by about 30 %.
   * - The previous residue stayed in the next one at 3.5 % (7 mV).
     - The PHI1 reset switch of the first-stage outputs, at L = 0.13 um, barely conducts near mid-supply at 1.08 V and -40 C.
     - A 10/0.5 NMOS and PMOS pair.
   * - Common-mode margin of 53 degrees at the slow cold corner.
     - CMFB switches at L = 0.13 um were too resistive.
     - L = 0.5 um, 3 and 6 um wide, in the CM-loop path.
   * - A 44 mV common-mode offset at the slow cold corner.
     - Charge injection into CMC from the PHI2 switches.
     - Those two switches reduced to 1 and 2 um (+25 mV left).
   * - VCMI reached 0.81 V.
     - An rppd source resistor in the VCMI branch.
     - A diode (MRT) in its place.
   * - The MDAC operating point came out as NaN in its own testbench.
     - With PHI1 low at t = 0 every plate floated, and the testbench amplifier had no DC reference.
     - PHI1 starts high and the testbench amplifier is reset during PHI1.
   * - A residue error of 0.36 mV that followed the input.
     - Charge injected when the summing nodes are released splits by the input switches' resistance, which differs between the P and N sides, and a short between the summing nodes made it worse.
     - No summing-node short, a 12 um PHI1 buffer, and 160 um input switches. The error fell to 10 to 190 uV in an MDAC testbench that used a stand-in amplifier, since removed. The whole-stage residue bench now covers it.
   * - Summing nodes stuck 100 mV from VCMI at the slow cold corner.
     - The kit's PMOS model loses its current on a single finger wider than about 15 um (21 nA against 4.5 uA for 30 um in six fingers, slow corner, -40 C).
     - No finger is wider than 10 um, and the MDAC keeps them at 5 um.
   * - The Cf output plate was left 10 to 28 mV from VCM at the slow cold corner.
     - A 4 um transmission gate is too weak at mid-rail at -40 C.
     - 40 um.
   * - PHI1D came 202 ps after PHI1 at typical.
     - An under-driven delay chain.
     - A fan-out-of-two chain, now 163 ps.
   * - Bottom plates opened 541 ps after PHI1 at typical, close to PHI2.
     - The drivers were too weak for about 1 pF of switch gates.
     - A tapered driver (8, 32, 96, 128 um), now 366 ps.
   * - A DAC plate settled in 3.4 ns at the slow cold corner.
     - 10 and 20 um DAC switches.
     - 20 and 40 um switches and a 4 um NAND.
   * - The output code D was wrong in up to half the conversions at the slow hot and fast corners, while the residue, and so the DAC selects, were right.
     - The code came straight from the comparator latches, so it glitched as the four latches flipped a few picoseconds apart. The co-simulation drops an output change that arrives while an earlier change of the same bit is still inside its 400 ps output delay, so a glitch could leave a bit at its intermediate value.
     - D is registered when the last comparator reports done, so it changes once a conversion. The selects were already gated by the same done signal.
   * - No operating point at the slow cold corner in any whole-stage bench.
     - With PHI1 and the load clocks low at t = 0 every sampling plate, summing node and load plate floats, and at -40 C the switches' leakage no longer defines them.
     - The benches start PHI1 and the load's switches high, so every plate has a DC path at the operating point.
   * - Input-referred noise of 332 uV rms at typical (amplify phase 275 uV) against 250 uV.
     - Folding sources (27 % of the output noise), the input pair (23 %), the CMFB-controlled sources (11 %) and 1/f noise (38 % in all), with Cc at 0.59 pF. The MDAC switches give about 121 uV input-referred at 85 C, about half of it junction leakage noise integrated from 1 kHz, which the reset every period removes in the real circuit.
     - Input pair 180/0.3 at 500 uA, folding sources 310/1, Cc 0.91 pF, OTA at 2.94 mW. Now 284 uV at typical and 319 uV at the slow hot corner, still over the limit.
   * - The output common mode needs 224 to 399 ns after enable against 200 ns.
     - The bias takes about 80 ns to charge the several picofarads of gate on the OTA's bias lines, so the outputs sit at VDDA while FAST is high, and the start-up device overshoots the core current by 2x, which VCTRL follows.
     - Not fixed. A 4x bias core settles in 74 ns at typical but takes the CM phase margin to 53.8 degrees at the slow cold corner, and the slow hot corner still needs 262 ns.
   * - The comparator's level moved by tens of millivolts with the input common mode at the outer levels.
     - Grounded-source pairs: the transconductance at a 0.45 V gate differs from that at 0.75 V.
     - A static preamplifier with balanced pairs (INP with REFP, REFN with INN), each on its own current-source tail.
   * - Clocked current-source tails made the comparator too slow.
     - Too little current per micron at a 0.45 V gate at the slow cold corner.
     - The preamplifier is static.
   * - A level shift of 5.8 mV over 30 mV of common mode.
     - The two tails' drains sit 0.26 V apart, and their drain sensitivity gave 20 % different currents.
     - Tails 80/4 um with 5 kOhm degeneration, now 3.3 mV.
   * - A latch with the input devices in parallel drew about 100 uA after the decision.
     - A static path through the input devices once regenerated.
     - Dropped.
   * - A cross-coupled NMOS pair from the outputs to the tail reached 0.52 ns at the slow cold corner but decided against a 2 mV input at typical.
     - The outputs collapsed before the input signal arrived through the integration nodes.
     - Removed.
   * - The trip point at typical was 15 mV off, with hysteresis.
     - The NAND SR latch loaded the StrongARM outputs with a capacitance that depends on Q.
     - Two inverters on each side between the latch and the SR latch.
   * - DONE rose 4 ps before Q at typical.
     - The DONE chain was too short.
     - Two more inverters in the DONE chain.
   * - The comparator decides in 1.18 ns at the slow cold corner against the 0.5 ns target.
     - The latch regenerates near 0.55 V, where both its NMOS and PMOS are at threshold.
     - Not fixed. Shorter latch NMOS (0.2 um) and larger devices reached 0.79 ns in a variant, not kept. Listed as comparator_decision.
   * - The output common mode fell 42 mV below VCM at the slow cold corner after the noise resize.
     - Long fixed folding sources track the 0.5 um bias diode loosely and left the CMFB sources too little range.
     - Shorter M3, with M3C, MCD and MCM scaled so the CMFB sources carry about 17 % of the folding current.
   * - The CM phase margin dropped to 56 degrees.
     - M3C and MCD at L = 0.5 um loaded the mirror node.
     - Back to L = 0.25 um, now 61.4 degrees or more.
   * - The loop unity-gain frequency fell to 118 MHz with 78 degrees of margin after the input pair grew.
     - Cc was scaled by the full gm1 ratio, while the larger input pair's Cgs lowers beta.
     - Cc 0.91 pF and Rz 358 Ohm.
   * - Tying CMC to the outputs during the fast start left -39 mV of CM error at 300 ns.
     - The bias is not up while FAST is high, so the tied loop does nothing.
     - Dropped, not kept in the cells.
   * - The noise estimate left out about 420 fF per summing node, so the sampled term read 203 uV where the circuit gives 230 to 241 uV.
     - The script added a fixed Cp of 70 fF and fixed Cs and Cf.
     - The noise deck measures Cs, Cf and Cp at its own corner with antiphase AC currents, and the script reads them from its record.
   * - The amplify-phase noise read 334 uV (input-referred total) at slow_1p08V_85C with the old OTA, where the loop gives 317 uV.
     - The 10 MOhm DC path on the summing nodes lowered the loop gain below about 20 kHz, so the OTA's 1/f noise reached the output about 70 times larger at 1 kHz.
     - A noiseless 1 GH inductor gives the DC path and is open above a few hertz.
   * - The per-device noise went to the wrong devices.
     - ``wrdata`` wrote 3254 column names over 3194 data columns.
     - The deck writes an ASCII raw file, and the script checks the sum of the devices against the output spectrum and against ngspice's own total.
   * - The output common mode sat 23 to 36 mV low with input pairs of 70/0.2 and 90/0.15 um.
     - The smaller pair pushed the tail into triode, and L = 0.15 um raises the threshold.
     - Pair 60/0.25 um, tail 220/1 um.
   * - A tail of 1.4 mA with Cc of 1.04 pF moved the CM by 48 mV and left 20 degrees of CM phase margin, for 1 % less noise.
     - The tail went into triode.
     - Tail kept near 1 mA.
   * - M3C and MCD at L = 1 um, to cut their 1/f noise, left 13 to 19 degrees of CM phase margin.
     - The pole at VBPC fell.
     - Kept at 20/0.25 and 10/0.25 um.
   * - After the input pair shrank, CMC sat 15 to 20 mV below VCTRL.
     - The tail current fell.
     - MT widened to 220/1 um.
   * - The folding sources M3 sat in triode (0.147 V against a saturation voltage of 0.159 V at slow_1p08V_m40C), with about 1.4 times the noise of the input pair per unit gm.
     - VCASP plus the cascode's source-gate voltage left too little across M3.
     - Cascodes M4 368/0.25 um, which lower the folding node.
   * - Residue error of 1.83 mV at slow_1p08V_m40C after the cascode branches were cut to 150 uA for noise, with 0.1 pF across the outputs.
     - Slewing: the branch current from VBN falls to about 0.56 of its 85 C value at -40 C.
     - Branches kept at 250 uA and no capacitor across the outputs.
   * - Residue error of 1.06 mV at slow_1p08V_m40C with Cc at 1.27 pF and a 1.3 mA tail, for 3.7 uV less noise.
     - The larger Cc loads the second stage, whose sink carries only about 250 uA at -40 C.
     - Not adopted. Cc is 1.06 pF.
   * - The noise deck read 90 fF more on the summing node in PHI2 than ota_ac did.
     - Its test current into the outputs had to be sunk by the second stage, and the first-stage swing reached the pair's drains as Miller capacitance.
     - The feedback factor is measured with a loop-break voltage between the OTA and the MDAC, as in ota_ac.
   * - The comparator took 1.16 ns at slow_1p08V_m40C, 0.41 ns of it from SN to DONE through seven stages.
     - A long digital path after the latch.
     - One inverter a side into a NOR SR latch, and DONE from nor(SNB, SPB) and three inverters (1.09 ns).
   * - The inner nodes X1 and X2 kept 29 uV of memory of the previous decision.
     - Only SN and SP were reset. Precharging X1 and X2 to VDDD removed it but cost 0.1 ns.
     - ME shorts X1 and X2 during reset, which leaves 2 uV at no cost in time.
   * - A second preamplifier stage with a gain of 10 decided on the previous input.
     - Its gates slowed the first stage's recovery, and its loads took about 9 ns to leave saturation.
     - Dropped.
   * - Latch variants (twice the latch, twice the input pair, MX at 0.5 um, weaker or longer PMOS) stayed between 1.07 and 1.21 ns at slow_1p08V_m40C.
     - The latch regenerates near 0.5 V, where both devices sit at threshold, and its load grows with the devices.
     - Only raising the latch pair's gates helped (25 kOhm preamp loads, 1.014 ns). The 0.5 ns target is still missed there.
   * - The first release gate let the bound win at slow_1p08V_m40C.
     - An AOI with a four-high stack took 0.15 ns at typical.
     - NAND4 with 4 um devices, then NAND2 (0.11 ns at typical).
   * - Six delay stages on the replica's DONE gave 0.23 to 0.28 ns of margin over the slowest ordinary decision, which delays every bound release.
     - One stage too many.
     - Five stages (0.16 to 0.31 ns).
   * - FAST still lasted one clock when EN rose 9 ps ahead of a PHI1 edge.
     - The first fix counted once PHI1 was seen low under EN, which a near-simultaneous edge defeats.
     - The count starts at the first PHI1 falling edge after EN.
   * - A half-size bias core moved VBP by 35 mV, and a VBP 3 mV low shifted the output CM by 20 mV.
     - Narrow devices broke the mirror ratios, and the plain 5/1 um feed ran at another drain voltage.
     - A full-size 25 uA core, and the VBP feed as a degenerated copy of MN2 with its own 3.9 kOhm.
   * - The outputs stayed at VDDA for about 50 ns after FAST fell.
     - The OTA rails while FAST is high, CMC is kicked to 0.85 V and the folding nodes sit at the rail.
     - Partly mended by the fast bias lines. It is still the main part of the settling time.
   * - Tying CMC to the outputs during the fast start latched the outputs at 0 V at slow_1p08V_m40C, and holding them at VCM with 10/20 um switches lost to the output stage.
     - The input pair's positive CM path, and switches too weak against the second stage.
     - Both dropped.
   * - VCMI took 150 ns to come up, the summing nodes reset low and the outputs latched at 0 V.
     - VCMI was fed from the slow VBP line.
     - VCMI fed from the core, with its own boost copies.
   * - Releasing the bias-line boost all at once dipped VBP by 16 to 20 % for about 40 ns, and a slow boost edge pushed VBN up 75 %.
     - Each copy's channel charge jumps when its drain opens, and the feed copies outlasted the diode copies.
     - A two-step release, sharper drivers and equal switches, with the copies switched at their drains.
   * - The CM error amplifier's first gain was only 0.5, and a gain of about 3 made the refresh loop ring by +-15 mV every clock at typical.
     - A 1/0.5 um diode at 10 uA, then mirrors of 2.
     - A 0.6/1 um diode at 5 uA and mirrors of 1.5, for a gain of 1.9 to 2.5.
   * - Bias and CMFB drew 216 uW at typical.
     - Every cascode branch at 10 uA.
     - VCASP and VCASN branches at 5 uA, VCMI at 12.5 uA, amplifier tail 8 uA (183 uW).
   * - After the OTA, CMFB, bias and comparator changes were put together, the overrange and cm_settle runs at slow_1p08V_m40C stopped 2.1 ns in with "timestep too small".
     - The five SR latches are alike, the operating point left them all on their metastable point, and they fell off it together.
     - An ``.ic`` in the sub-ADC starts every SR latch with its output low. A nodeset did not move them off the metastable point, and a run with it failed again in the clean-clone sign-off.
   * - In the same merge the operating point of ota_ac and noise failed at slow_1p08V_m40C with NaN on every node, though each of the OTA, the CMFB and the bias converged alone and a transient from zero settled.
     - Not found. Only a starting guess taken from a settled transient let the operating point converge.
     - Both decks shunt every node by 1 GOhm (``rshunt``). A 10 GOhm shunt converged on the clean design but not with the Miller fault planted. Where the operating point converges without it, 1 GOhm lowers the CM phase margin by up to 2.4 degrees and moves the noise by under 0.2 uV.
   * - At the fast_1p08V_85C crossing the OTA gain was 61.0 dB, the CM phase margin 3.9 degrees and cm_settle 286.9 ns, with the output CM ringing from clock to clock. The CM margin at slow_1p08V_85C_bcs was 52.4 degrees.
     - Two bias replicas lost track when hot. VCASP fell to 0.316 V and left the cascodes M4 0.096 V against a saturation voltage of 0.162 V, partly because the narrow 1/1 um MC1 fed the VCASP stack a share of MO2's current that grew from 0.13 at slow_1p08V_m40C to 0.18 there. VCMI fell to 0.527 V and left the tail 0.146 V against 0.239 V, because MRT ran at a sixth of the tail's density and its drop did not grow with the tail's saturation voltage. A tail in triode strengthens the input pair's positive CM path through Cf.
     - MC1 2/2 um, MPA 1.5 um wide, MRT 5/1 um, boost copies to match, and MFR 1.7 um in the CMFB: 67.1 dB, 68.1 degrees and 99.4 ns (``doc/recorded.rst``, crossings).
   * - With only MPA widened to 1.0 um and MRT narrowed, the output CM in ota_ac sat 7 to 11 mV above VCM at every corner, and cm_settle at fast_1p32V_m40C_wcs stayed at 224.4 ns.
     - The tail, out of triode, draws more current, so the OTA needs CMC about 30 mV higher, and the CM error amplifier's gain of about 3 leaves a third of that at the output. At fast_1p32V_m40C_wcs the last boost copies are released about 163 ns after EN and kick the CM by about 35 mV on top of a PHI1 error of 17 to 24 mV.
     - MFR 1.7 um wide (from 1.3), so that VCTRL predicts the new CMC: 199.4 ns at fast_1p32V_m40C_wcs.
   * - With MPA at 1.0 um the loop crossed at 141.0 MHz at slow_1p08V_m40C, against 147.9 MHz before.
     - A wider MPA raised VCASP at every corner, and at slow_1p08V_m40C the folding sources M3 went deeper into triode and took part of the signal current.
     - MC1 2/2 um, so the VCASP branch keeps its share of MO2's current over the corners, and MPA 1.5 um: VCASP at slow_1p08V_m40C stays at 0.414 V and the loop crosses at 149.8 MHz.
   * - The first drawing of the OTA split every device into units with twice the schematic's finger width. The extracted core then ran CMC 48 mV higher than the schematic at slow_1p08V_85C.
     - Narrow-width and diffusion-length effects differ between 5 um and 10 um fingers, so the drawn mirrors copied other currents than the simulated ones.
     - Every drawn unit keeps the schematic's finger width, and the script refuses a split that does not divide the finger count.
   * - On the extracted core the CM phase margin fell from 61.0 degrees (schematic) to 45.2 degrees at slow_1p08V_85C, and later the output CM alternated by 90 mV between phases, so cm_settle found no settled value.
     - Magic's extraction gives every finger its own instance, which the kit's model treats otherwise than one multi-finger device (about 10 degrees). A slip in the layout script started every wiring track at the cell's left edge, and clock tracks ran beside VBPC and CMC, so each clock edge kicked the CM control.
     - The fingers of each device are merged into one instance after extraction, tracks start at their first terminal, and clock tracks lie behind a supply track (68.0 degrees, 161.85 ns). Interim OTA changes (MCM 7/0.25, MCD 20/0.25, 4.5 pF on VBN) were taken back.
   * - On the extracted bias the start-up was slower, and cm_settle missed at 211.85 ns at slow_1p08V_85C.
     - STU, charged by the weak start-up device, carried 95 fF of wiring, and the second boost release at about 170 ns kicked the CM just before 200 ns.
     - Start-up devices next to the spine (45 fF) and RL 220 um, so the late boost is released at about 110 ns.
   * - KLayout reported latch-up spacing (LU.a, LU.b) in the bias and CMFB cells.
     - The substrate and well ties ran along the bottom of each wiring channel, over 20 um from devices in rows with many tracks.
     - A tie inside every row at least every 12 um.
   * - In the bias cell the middle of MNAB (15 fingers of 0.4/2 um, one unit 36 um long) lay 24.2 um
       from the nearest VSS tie, against the 20 um of LU.b. The kit's deck passed it, since the
       active's ends were within 20 um of a tie.
     - A tie went into a row only after 12 um of units, counted before each unit, so MNAB followed
       11.2 um of units with no tie before it.
     - A tie also goes in before a unit that would leave the middle between two ties more than
       19 um from both (18.7 um for MNAB), and ``make layout`` measures every part of each active
       with ``layout/latchup.py`` and refuses a GDS out of reach.
   * - With one VSS tie more in the bias cell, signoff no longer caught the planted fault
       ``miller_halved``: ota_ac at fast_1p32V_m40C gave no value ("Transient op failed, timestep
       too small"), although the phase margin fell to 37.0 to 42.0 degrees at the other corners.
     - Each ac analysis solves the operating point again. The explicit op converged by source
       stepping, but the op of the first ac analysis did not (cause not traced further), nor
       its transient fallback; the deck gave a starting guess to the CM-loop copy only.
     - The amp in the loop gets the same nodeset as the copy. Every op of the deck then converged by
       source stepping at each corner, with and without the fault (31.7 to 42.0 degrees with it).
   * - KLayout reported EXTBlock spacing (EXTB.b) between neighbouring resistors of the bias cell.
     - The rows of passives used the 0.6 um device gap, and each EXTBlock grows 0.18 um beyond its resistor.
     - A 1.5 um gap between passives.
   * - With the extracted core the residue bench stopped at its operating point at slow_1p08V_m40C ("timestep too small" after source stepping).
     - Not found.
     - Every whole-stage bench shunts each node by 1 GOhm, as ota_ac and noise already did.
   * - With the transistors' mismatch alone, the residue offset had a sigma of 7.41 mV
       over 18 samples at typ_1p20V_27C against the 6 mV target. The run with every
       device's mismatch gave 5.21 mV over 30 samples. Both are from the schematic, by
       ``make mismatch-mos`` at commit 72cb359 and ``make mismatch-all`` at bc4ca4a
       (doc/recorded.rst, mismatch).
     - Transistor mismatch, since the capacitors' alone give 0.015 mV. Which transistors
       dominate was not split further. The estimate from device areas puts the OTA at
       6.2 to 6.6 mV.
     - None yet. Pooled, the two runs give about 6.1 mV, so the target is not met with
       any confidence.
   * - On the extracted core the residue bench missed at slow_1p08V_m40C (5.81 mV), and under its
       alternating full-scale inputs the output CM at the end of PHI2 drifted by 68.4 mV and sat
       up to 70.2 mV below VCM (``signoff sim`` at commit ea2b954).
     - The CMFB's CM error amplifier had one tail for OUTP, OUTN and the two VCM gates, all in weak
       inversion. A full-scale swing turned the higher output's device fully on, so the amplifier read
       the swing as a CM error above VCM and raised VCTRL from about 0.50 V to 0.58 V, and the refresh
       pulled the CM down (waveforms of the same deck rerun by ngspice with the bias lines and
       CMC saved).
     - Two pairs, OUTP against VCM and OUTN against VCM, each with its own 0.8/1 um tail, so each pair
       saturates on its own output and a swing leaves both sides equal. At slow_1p08V_m40C the residue
       error fell to 2.74 mV and the CM drift to 27.6 mV, and cm_settle to 174.4 ns (from 199.4 ns),
       ``signoff sim`` at commit 6998fde. The residue error still missed there, for the cause in the
       next entry.
   * - With the CMFB mended the residue error at slow_1p08V_m40C was still 2.74 mV, in the first
       conversion at +0.6 V, whose residue of +Vref follows one of -Vref.
     - Slewing. The sinks M6 carried 0.23 of the tail's current, so a full-scale step pulled one
       folding node from 0.92 V to 0.60 V, cut its cascode M4 off for about 3 ns, and the recovery
       overshot the output by 150 mV. The error was still moving 1.5 mV every 0.4 ns at the end of
       PHI2 (waveforms of the residue deck rerun by ngspice for twelve conversions). A faster VCASP
       (three times its branch current, a diagnostic run) did not help: 3.51 mV.
     - Sinks M6 77.78/1 and cascodes M5 143.11/1 (0.35 of the tail), folding sources M3 358.8/1 to
       carry the extra current with CMC where it was. The folding node stays above 0.81 V and the
       residue error is 1.02 mV (``signoff sim`` at commit 02a7944). The sinks' noise costs about
       6 uV at the input at slow_1p08V_85C (274.4 uV against 268.4 uV, doc/recorded.rst).
   * - On the extracted core the noise deck printed a feedback factor of 0.015 to 0.067, against
       0.25 to 0.27 on the schematic.
     - VCM kept the AC magnitude of 1 that the noise command needs for its input source, so every AC
       measurement of the deck also drove the common mode by 1 V. In the feedback-factor
       measurement the differential signals are a few millivolts, and the extracted core's small
       asymmetries turned the 1 V of common mode into more than that (the deck's AC node voltages,
       printed in a rerun at slow_1p08V_85C).
     - VCM has no AC drive until just before the noise command: 0.262 to 0.276 at the four corners
       (commit 02a7944 with the mended deck). Cp moved by under 5 fF.
   * - With the wider sinks the cm_settle bench refused its record at the two hot crossings
       (fast_1p08V_85C and slow_1p08V_85C_bcs): the settled CM of PHI2 ended 31.3 and 30.5 mV above
       VCM, outside the 30 mV band (``make crossings`` at commit 02a7944).
     - The finger count of the folding sources M3 sets where CMC must sit against the CM replica,
       and that offset moves with temperature: with 72 fingers the settled PHI2 error runs from
       -1.3 mV at fast_1p32V_m40C to 21.2 mV at slow_1p08V_85C and about 31 mV at the hot crossings.
     - Not mended. 76 fingers centred the error (-15.4 to 9.1 mV) but made the start-up CM undershoot
       to -32 mV at slow_1p08V_m40C, where cm_settle then missed at 224.4 ns. The 72 fingers stay, and
       the crossings are listed on ``signoff/pending``.
   * - The stage model missed the transistors by 1.38 mV at slow_1p08V_m40C in its first cut
       (model bench, ``signoff sim signoff/megra.toml model``), with every other point of the three
       other corners within 0.35 mV.
     - Two terms were missing. At the end of PHI2 the residue still carries a part of the next stage's
       kick, about 0.13 mV with the sign of that stage's level, and the first conversions 200 ns after
       EN carry the output CM's start-up at that corner.
     - The amplify block measures the kick's remainder from zero residues at both levels, and the
       model bench's records start 300 ns after EN. The full-scale points still missed (next row).
   * - With those terms the model still missed by 1.85 mV at slow_1p08V_m40C, at the two ±0.6 V inputs
       that follow a zero residue. The amplify block's step response shows why: a full-scale step
       overshoots by about 107 mV differential 7 ns into PHI2 and leaves 1.3 to 2.2 mV 11.85 ns into
       it, while a ±0.325 V residue settles to within 0.05 mV.
     - Large-signal recovery of the OTA's first stage at the edge of the output swing, which the
       model's slewing and two-pole settling do not describe. The later DAC of the flow-timed bridges
       (1.6 ns into PHI2 at this corner) leaves less time for it.
     - Not mended in the model. The fix belongs to the circuit (a first stage that stays linear through
       a full-scale step, and an earlier DAC), and the row is listed on ``signoff/pending``.
   * - The model's decision time, taken as a fixed part plus regeneration from the overdrive, gave a
       negative regeneration time.
     - Near a level the decision takes 0.37 to 0.44 ns at typical whether the overdrive is 10, 1 or 0.1
       mV, because the latch also works against the bit it held from the previous conversion.
     - The model takes one measured decision time for inputs within 10 mV of a level.
   * - The logic missed its timing in the OpenROAD flow at the kit's slow library (1.08 V, 125 C):
       worst slack −0.509 ns, release to select 1.22 ns against the 0.75 ns that the 0.8 ns logic
       budget leaves after the release (``make flow``).
     - The REL clock tree (0.32 ns), clock-to-Q (0.32 ns) and the decode with the select gate
       (0.58 ns) all sat after the release. The 0.55 ns of the plan counted no register or tree.
     - The code is decoded ahead of one register that captures the selects and D + 2 on REL, and the
       flow builds the REL tree from delay gates so that the decode has settled when it arrives:
       −0.298 ns, release to select 1.01 ns. Not met. At the slow library any edge register on REL
       takes decode, setup and clock-to-Q, more than the 0.71 ns left after the release, and the row
       is listed on ``signoff/pending``.
   * - The previous conversion's DAC select was up for about 0.4 ns after each release (flow timing:
       ARM reached the selects in 0.73 ns, the new code in 1.22 ns). The co-simulation did not show it,
       because d_cosim drops a pulse shorter than its delay.
     - ARM enabled selects that were decoded after the code register, while that register was still
       changing.
     - The selects come from a register that PHI1 clears, so each one can only rise from 0 to the
       code captured on this release. ARM is no longer used by the logic.
   * - A residue run stopped with ``time reversal in Icarus Shim VPI`` when each bridge carried one
       whole path (REL 1.12 ns, ARM 0.63 ns, d_cosim 50 ps).
     - d_cosim inputs arrived while the DAC switched, where ngspice steps back in time and Icarus
       cannot.
     - The input bridges carry only the paths into the register and d_cosim carries the rest of each
       path.
   * - The flow's clock-tree nets lost their parasitics (62 STA-1648 and STA-1650 warnings).
     - OpenROAD's SPEF reader drops net names with brackets inside them, such as the tree's nets named
       after ``din[4]``.
     - ``flow/run.py`` renames them before extraction.
   * - Fourth noise attempt, CM control moved into a share of the tail with M3 still on VBP: 275.4 uV
       at slow_1p08V_85C, no better than the drawn stage.
     - The CM sources' current moved into the top sources M3.
     - M3 on a local bias at 0.32 V of overdrive, with N1 lowered by a narrower second stage.
   * - Fourth noise attempt, PMOS pair 120/0.25 um folding into NMOS sinks: 321.0 uV and a 113 MHz
       crossing at slow_1p08V_85C.
     - The kit's PMOS drain noise is 1.5 to 1.9 times its gm, against 0.8 to 0.9 for NMOS, and the
       pair puts 316 fF on the summing node.
     - Not taken.
   * - Cascode current raised to 1.3 times the pair's half current, so that a full-scale step can
       never turn a cascode off: the noise rose from 275 to 280 uV.
     - More current in the top sources and sinks.
     - Partly recovered by the sizes below. The candidate ended 7 uV above the drawn stage.
   * - The same candidate's gain fell to 67 dB at slow_1p08V_85C.
     - The lower N1 and the output resistance of the short devices.
     - M4 and M7 at L = 0.3 um, M8 and MB2 at L = 2 um: 70.1 dB.
   * - The same candidate's first conversions after EN were 106.8 mV off at slow_1p08V_85C and 273 mV
       at slow_1p08V_m40C.
     - Its local M3 and sink bias lines ran at 30 uA with no start-up boost.
     - Sinks back on VBN and the M3 line at 100 uA: slow_1p08V_85C converts, slow_1p08V_m40C still
       misses by 8.38 mV on its first conversion and cm_settle reads 211.85 ns at slow_1p08V_85C.
       The candidate was not taken, and the drawn stage stays.
   * - ota_ac ran its loop at beta 0.26 to 0.28 while the rows ask for 1/3.
     - The bench's Cs was the circuit's own 400 fF.
     - The deck sets an ideal Cs from its measured Cf and Cp and checks beta on the loop's own transfer.
   * - The noise shares read 92 to 97 % "ota_other" on the extracted core.
     - The groups matched instance names, which the extraction renumbers.
     - Groups from each device's terminal nets in the deck that ran.
   * - A deck stopped with ``root: no such variable`` while it listed the cascode probes.
     - ngspice expands its own variables inside backquotes, so ``$ROOT`` there is an ngspice variable.
     - A ``shell`` line writes the list to a file, and the backquotes only ``cat`` it.
   * - The output CM at the end of PHI2 sat up to 34 mV from VCM at slow_1p08V_85C under alternating
       full-scale residues, and never entered the 30 mV band there in cm_settle once its inputs swung.
     - The CM error amplifier read the outputs only in PHI1, because a pair on each output saturates at
       full swing (its gain halves at about 60 mV a side). The refresh level came from a replica 30 mV
       off, and the shift from PHI1 to PHI2 followed the residue's sign.
     - Two 100 kOhm rppd resistors average the outputs onto one node for the error amplifier, and the
       refresh capacitors sample VCM - VCTRL at the end of PHI2.
   * - A follower that copied CMC into the refresh level left +38 and +50 mV at fast_1p32V_m40C and
       settled in 237 to 287 ns.
     - It never sees the output CM, switch charge at the fall of PHI1 stayed, and its integral action
       copied CMC's start-up ramp.
     - Dropped for the resistive sense.
   * - The output-side refresh switches opening with the CMC side left +14 and +32 mV at fast_1p32V_m40C.
     - Their charge coupled through the refresh capacitor onto CMC.
     - They run on PHI2B and open 0.6 ns later: +6 and +25.5 mV.
   * - The code register's D pins missed setup by up to 0.06 ns at the kit's slow library, hidden under
       the larger output miss of flow_slack.
     - Two delay gates of the shorter kind on REL gave about 0.50 ns at capture, against a 0.45 ns
       decode and 0.20 ns of setup, less REL's 0.09 ns lead.
     - The REL tree is built from the longer delay gates: setup met by 0.09 ns, release to select
       1.18 ns instead of 1.01 ns (1.21 ns once the fast-start counter grew to three bits).
   * - A decode of two levels, kept as its own module, was no faster after routing (0.48 against
       0.45 ns), and other clock-tree buffers bought 0.05 ns only with a larger setup miss.
     - The first-level gates drive the fanout, and the zero selects need a third level.
     - None. The release-to-select path stays at the floor of one register on REL behind its decode.
   * - The cascodes M4P and M4N fell to about 1 uA of 216 uA on every ±0.6 V conversion at
       slow_1p08V_m40C (residue bench, ``cascode_min_ua``).
     - The sinks carry only 0.67 to 0.73 of the tail's half current, while the 0.15 V DAC step steers
       nearly all of that half into one folding node.
     - A smaller tail with sinks and cascodes 1.71 times wider held the cascodes at 35 % or more of
       their current, but cost 9.4 uV of noise, 20 MHz of loop crossing and 0.5 mV of residue error at
       slow_1p08V_m40C on the extracted core. Not taken, and listed on ``signoff/pending``.
   * - The wider M4 of that trial failed the latch-up rule LU.a.
     - Two units of 63 fingers left their middle fingers more than 20 um from a well tie.
     - M4 drawn in six units. Not kept, with the trial.
   * - A fast start held for eight clocks made the outputs swing between 0.16 and 1.07 V with a period
       of about 100 ns at slow_1p08V_m40C.
     - With CMC tied to VCTRL and the error amplifier running, CMS, the amplifier and CMC close a
       continuous loop of high gain.
     - The amplifier's tails are switched off during the fast start (S14N, MTD), and VCTRL settles at
       its nominal level. The fast start lasts four PHI1 rises.
   * - cm_settle missed 200 ns at both slow corners with alternating full-scale inputs from EN (211.85 and
       261.85 ns on the extracted core).
     - The bias lines come up 100 to 110 ns after EN at the slow corners, about twice as late as at
       fast_1p32V_m40C, so no count of clocks ends the fast start just after them. At its end the
       outputs sit at a rail, the sense capacitors kick the cascode lines by up to 0.1 V, and those
       take about 100 ns to return on their 5 to 6 uA feeds.
     - Four clocks of fast start with the amplifier off: 211.85 and 236.85 ns. A VCTRL-level detector
       in the CMFB released at 112 ns and gained nothing. Still missed; a bias-ready signal from the
       bias block and stiffer cascode lines are the next candidates.
