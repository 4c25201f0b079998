<!-- copied from the table that the sign-off run of signoff.txt wrote -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC loop gain, unity-gain buffer, input at VDD/2 | at least 90 | 142.44 | dB | ff cload=10p ibias_tol=-0.15 temp=125 vdd=3.6 | 142.44 | 195.58 | met |
| unity loop-gain frequency at CL = 1 nF | at least 0.4 | 0.46946 | MHz | ss cload=1n ibias_tol=-0.15 temp=125 vdd=3.6 | 0.46946 | 1.0919 | met |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 10 pF | at least 40 | 104.6 | deg | fs cload=10p ibias_tol=0.15 temp=125 vdd=3.0 | 104.6 | 107.03 | met |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 1 nF | at least 40 | 43.243 | deg | ff cload=1n ibias_tol=-0.15 temp=-40 vdd=3.6 | 43.243 | 56.198 | met |
| mean of rising and falling slew rate, 10 to 90 % of a 1 V step centred on VDD/2, CL = 1 nF | at least 0.15 | 0.84841 | V/us | ss cload=1n ibias_tol=-0.15 temp=125 vdd=3.0 | 0.84841 | 1.4736 | met |
| quiescent supply current, the current fed to the bias pin included | at most 40 | 33.308 | uA | ss ibias_tol=0.15 temp=125 vdd=3.0 | 23.301 | 33.308 | met |
| input offset, mean and 3 sigma of 40 fixed-seed mismatch samples | at least -8, at most 8 | -6.4075 | mV | tt temp=125 vdd=3.6, 3sigma of 40 samples | -6.4075 | 5.2387 | met |
| supply rejection at 1 kHz, unity gain | at least 60 | 55.001 | dB | ff cload=10p temp=125 vdd=3.6 | 55.001 | 72.638 | missed (stretch) |
| input-referred noise density at 1 kHz | at most 100 | 334.05 | nV/rtHz | ss cload=10p temp=125 vdd=3.3 | 254.2 | 334.05 | missed (stretch) |
| layout bounding box | at most 30000 | 43126 | um2 | the bounding box of clqc | 43126 | 43126 | missed (stretch) |
| worst phase margin at CL = 100 pF, inside the load range | at least 40 | 101.17 | deg | ff cload=100p temp=125 vdd=3.6 | 101.17 | 103.35 | met (stretch) |
| gain margin at CL = 10 pF | at least 6 | 5.71 | dB | ff cload=10p ibias_tol=-0.15 temp=125 vdd=3.0 | 5.71 | 7.4197 | missed (stretch) |
| gain margin at CL = 1 nF | at least 6 | 8.8365 | dB | ff cload=1n ibias_tol=0.15 temp=-40 vdd=3.0 | 8.8365 | 12.916 | met (stretch) |
| reference current against its nominal value at tt, 27 C, 3.3 V | at least -15, at most 15 |  | % |  |  |  | not measured (stretch) |
| from VDD at 90 % of its final value to IREF within 5 % of its final value | at most 20 |  | us |  |  |  | not measured (stretch) |
| closed-loop 10 mV step: within 1 % of the step at the end of an 8 us window, and its last quarter no more than 1.2 times the quarter before where above 0.1 % of the step | at least 1 | 1 |  | tt cload=10p ibias_tol=-0.15 temp=-40 vdd=3.0 | 1 | 1 | met |
| largest closed-loop gain above five times the first crossing of the loop gain | at most 0 | -0.078484 | dB | ff cload=10p ibias_tol=-0.15 temp=125 vdd=3.0 | -31.663 | -0.078484 | met |
| closed-loop steps of 50 mV, 0.2 V and 1 V rising and falling, centred on VDD/2, 10 pF, settled as in settled | at least 1 | 1 |  | tt centre=1 cload=10p ibias_tol=-0.15 step=50m sweep=0 temp=-40 vdd=3.0 | 1 | 1 | met |
| the steps of settled_large at 100 pF, ff, 125 C | at least 1 | 1 |  | ff centre=1 cload=100p ibias_tol=-0.15 step=50m sweep=0 temp=125 vdd=3.0 | 1 | 1 | met |
| the steps of settled_large at 1 nF, ff, -40 C | at least 1 | 1 |  | ff centre=1 cload=1n ibias_tol=-0.15 step=50m sweep=0 temp=-40 vdd=3.0 | 1 | 1 | met |
| gain margin at 10 pF with a settled 0.2 V step, each of 40 fixed-seed mismatch samples, ff, 125 C, 3.0 V, bias 15 % low | at least 0 | 4.0129 | dB | ff cload=10p ibias_tol=-0.15 step=0.2 temp=125 vdd=3.0 sample 20 | 4.0129 | 6.6007 | met |
| quiescent supply current, mean and 3 sigma of 40 fixed-seed mismatch samples, bias 15 % high | at most 40 | 38.015 | uA | tt ibias_tol=0.15 temp=-40 vdd=3.0, 3sigma of 40 samples | 27.281 | 38.015 | met |
