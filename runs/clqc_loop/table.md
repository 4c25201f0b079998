<!-- copied by run.sh from the table that signoff run --only spec writes -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC loop gain, unity-gain buffer, input at VDD/2 | at least 90 | 136.69 | dB | ff cload=10p ibias_tol=-0.15 temp=125 vdd=3.6 | 136.69 | 150.49 | met on the schematic |
| unity loop-gain frequency at CL = 1 nF | at least 0.4 | 0.42569 | MHz | ss cload=1n ibias_tol=-0.15 temp=125 vdd=3.0 | 0.42569 | 1.0446 | met on the schematic |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 10 pF | at least 40 | 101 | deg | fs cload=10p ibias_tol=0.15 temp=125 vdd=3.0 | 101 | 102.58 | met on the schematic |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 1 nF | at least 40 | 57.793 | deg | ff cload=1n ibias_tol=-0.15 temp=-40 vdd=3.6 | 57.793 | 71.103 | met on the schematic |
| mean of rising and falling slew rate, 10 to 90 % of a 1 V step centred on VDD/2, CL = 1 nF | at least 0.15 | 0.34133 | V/us | ss cload=1n ibias_tol=-0.15 temp=-40 vdd=3.6 | 0.34133 | 0.56161 | met on the schematic |
| quiescent supply current, the current fed to the bias pin included | at most 40 | 35.633 | uA | ss ibias_tol=0.15 temp=125 vdd=3.0 | 24.491 | 35.633 | met on the schematic |
| input offset, mean and 3 sigma of 40 fixed-seed mismatch samples | at least -8, at most 8 | -6.4908 | mV | tt temp=125 vdd=3.6, 3sigma of 40 samples | -6.4908 | 5.6557 | met on the schematic |
| supply rejection at 1 kHz, unity gain | at least 60 |  | dB |  |  |  | not measured (stretch) |
| input-referred noise density at 1 kHz | at most 100 |  | nV/rtHz |  |  |  | not measured (stretch) |
| layout bounding box | at most 30000 |  | um2 |  |  |  | not measured (stretch) |
| worst phase margin at CL = 100 pF, inside the load range | at least 40 | 98.606 | deg | ff cload=100p temp=125 vdd=3.6 | 98.606 | 99.806 | met on the schematic (stretch) |
| gain margin at CL = 10 pF | at least 6 | 10.303 | dB | ss cload=10p ibias_tol=0.15 temp=-40 vdd=3.0 | 10.303 | 12.131 | met on the schematic (stretch) |
| gain margin at CL = 1 nF | at least 6 | 9.323 | dB | ff cload=1n ibias_tol=0.15 temp=-40 vdd=3.6 | 9.323 | 14.8 | met on the schematic (stretch) |
| reference current against its nominal value at tt, 27 C, 3.3 V | at least -15, at most 15 |  | % |  |  |  | not measured (stretch) |
| from VDD at 90 % of its final value to IREF within 5 % of its final value | at most 20 |  | us |  |  |  | not measured (stretch) |
| closed-loop 10 mV step: within 1 % of the step at the end of an 8 us window, and its last quarter no more than 1.2 times the quarter before where above 0.1 % of the step | at least 1 | 1 |  | tt cload=10p ibias_tol=-0.15 temp=-40 vdd=3.0 | 1 | 1 | met on the schematic |
| largest closed-loop gain above five times the first crossing of the loop gain | at most 0 | -1.9169 | dB | ff cload=100p ibias_tol=0.15 temp=-40 vdd=3.6 | -29.961 | -1.9169 | met on the schematic |
