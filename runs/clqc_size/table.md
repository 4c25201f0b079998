| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC loop gain, unity-gain buffer, input at VDD/2 | at least 90 | 141.4 | dB | ff cload=10p ibias_tol=-0.15 temp=125 vdd=3.6 | 141.4 | 155.92 | met on the schematic |
| unity loop-gain frequency at CL = 1 nF | at least 0.4 | 0.45248 | MHz | ss cload=1n ibias_tol=-0.15 temp=125 vdd=3.3 | 0.45248 | 1.0534 | met on the schematic |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 10 pF | at least 40 | 103.53 | deg | fs cload=10p ibias_tol=0.15 temp=125 vdd=3.0 | 103.53 | 105.4 | met on the schematic |
| worst phase margin over every unity crossing of the loop gain, loop-gain probe, CL = 1 nF | at least 40 | 48.481 | deg | ff cload=1n ibias_tol=-0.15 temp=-40 vdd=3.6 | 48.481 | 61.164 | met on the schematic |
| mean of rising and falling slew rate, 10 to 90 % of a 1 V step centred on VDD/2, CL = 1 nF | at least 0.15 | 0.87223 | V/us | ss cload=1n ibias_tol=-0.15 temp=125 vdd=3.0 | 0.87223 | 1.4977 | met on the schematic |
| quiescent supply current, the current fed to the bias pin included | at most 40 | 32.132 | uA | ss ibias_tol=0.15 temp=125 vdd=3.0 | 22.433 | 32.132 | met on the schematic |
| input offset, mean and 3 sigma of 40 fixed-seed mismatch samples | at least -8, at most 8 | -6.3588 | mV | tt temp=125 vdd=3.6, 3sigma of 40 samples | -6.3588 | 5.873 | met on the schematic |
| supply rejection at 1 kHz, unity gain | at least 60 |  | dB |  |  |  | not measured (stretch) |
| input-referred noise density at 1 kHz | at most 100 |  | nV/rtHz |  |  |  | not measured (stretch) |
| layout bounding box | at most 30000 |  | um2 |  |  |  | not measured (stretch) |
| worst phase margin at CL = 100 pF, inside the load range | at least 40 | 100.2 | deg | ff cload=100p temp=125 vdd=3.6 | 100.2 | 101.71 | met on the schematic (stretch) |
| gain margin at CL = 10 pF | at least 6 | 10.56 | dB | sf cload=10p ibias_tol=0.15 temp=-40 vdd=3.0 | 10.56 | 12.278 | met on the schematic (stretch) |
| gain margin at CL = 1 nF | at least 6 | 9.4718 | dB | ff cload=1n ibias_tol=0.15 temp=-40 vdd=3.6 | 9.4718 | 16.515 | met on the schematic (stretch) |
| reference current against its nominal value at tt, 27 C, 3.3 V | at least -15, at most 15 |  | % |  |  |  | not measured (stretch) |
| from VDD at 90 % of its final value to IREF within 5 % of its final value | at most 20 |  | us |  |  |  | not measured (stretch) |
| closed-loop 10 mV step: within 1 % of the step at the end of an 8 us window, and its last quarter no more than 1.2 times the quarter before where above 0.1 % of the step | at least 1 | 1 |  | tt cload=10p ibias_tol=-0.15 temp=-40 vdd=3.0 | 1 | 1 | met on the schematic |
| largest closed-loop gain above five times the first crossing of the loop gain | at most 0 | -2.2418 | dB | sf cload=100p ibias_tol=0.15 temp=125 vdd=3.0 | -31.059 | -2.2418 | met on the schematic |
| quiescent supply current, mean and 3 sigma of 40 fixed-seed mismatch samples, bias 15 % high | at most 40 | 38.692 | uA | tt ibias_tol=0.15 temp=-40 vdd=3.0, 3sigma of 40 samples | 24.11 | 38.692 | met on the schematic |
