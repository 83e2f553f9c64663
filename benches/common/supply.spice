* supply and reference current, 1 Mohm beside the source
vdd vdd 0 {vdd}
iref 0 iref 10u
rref iref 0 1meg
