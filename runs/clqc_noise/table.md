<!-- copied by run.sh from the table that signoff sim noise --schematic writes -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise density at 1 kHz | at most 100 | 282.98 | nV/rtHz | ss cload=10p temp=125 vdd=3.3 | 215.23 | 282.98 | missed on the schematic (stretch) |
