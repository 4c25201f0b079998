<!-- copied by run.sh from the table that signoff run --only spec writes -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC loop gain, unity-gain buffer, input at VDD/2 | at least 90 | 139.83 | dB | ff cload=10p ibias_tol=-0.15 temp=125 vdd=3.6 | 139.83 | 153.09 | met on the schematic |
| unity loop-gain frequency at CL = 1 nF | at least 0.4 | 0.43103 | MHz | ss cload=1n ibias_tol=-0.15 temp=125 vdd=3.0 | 0.43103 | 1.1077 | met on the schematic |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 10 pF | at least 40 | 100.97 | deg | fs cload=10p ibias_tol=0.15 temp=125 vdd=3.0 | 100.97 | 102.59 | met on the schematic |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 1 nF | at least 40 | 55.721 | deg | ff cload=1n ibias_tol=0.15 temp=-40 vdd=3.6 | 55.721 | 69.583 | met on the schematic |
| mean of rising and falling slew rate, 10 to 90 % of a 1 V step centred on VDD/2, CL = 1 nF | at least 0.15 | 0.31922 | V/us | ss cload=1n ibias_tol=-0.15 temp=-40 vdd=3.0 | 0.31922 | 0.63673 | met on the schematic |
| quiescent supply current, the current fed to the bias pin included | at most 40 | 36.53 | uA | ss ibias_tol=0.15 temp=125 vdd=3.0 | 26.098 | 36.53 | met on the schematic |
| input offset, mean and 3 sigma of 40 fixed-seed mismatch samples | at least -8, at most 8 | -6.4971 | mV | tt temp=125 vdd=3.6, 3sigma of 40 samples | -6.4971 | 5.6759 | met on the schematic |
| supply rejection at 1 kHz, unity gain | at least 60 |  | dB |  |  |  | not measured (stretch) |
| input-referred noise density at 1 kHz | at most 100 |  | nV/rtHz |  |  |  | not measured (stretch) |
| layout bounding box | at most 30000 |  | um2 |  |  |  | not measured (stretch) |
| worst phase margin at CL = 100 pF, inside the load range | at least 40 | 67.081 | deg | ff cload=100p temp=-40 vdd=3.6 | 67.081 | 99.863 | met on the schematic (stretch) |
| gain margin at CL = 10 pF | at least 6 | 6.0584 | dB | ff cload=10p ibias_tol=0.15 temp=-40 vdd=3.0 | 6.0584 | 8.6764 | met on the schematic (stretch) |
| gain margin at CL = 1 nF | at least 6 | 6.8175 | dB | ff cload=1n ibias_tol=0.15 temp=-40 vdd=3.0 | 6.8175 | 12.498 | met on the schematic (stretch) |
| reference current against its nominal value at tt, 27 C, 3.3 V | at least -15, at most 15 |  | % |  |  |  | not measured (stretch) |
| from VDD at 90 % of its final value to IREF within 5 % of its final value | at most 20 |  | us |  |  |  | not measured (stretch) |
