<!-- copied by run.sh from the table that signoff sim signoff/clqc.toml psrr --schematic writes -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| supply rejection at 1 kHz, unity gain | at least 60 | 56.159 | dB | ff cload=10p temp=125 vdd=3.6 | 56.159 | 74.199 | missed on the schematic (stretch) |
