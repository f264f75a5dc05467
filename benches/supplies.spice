* Macro supplies, RGND through 50 ohm, pin drivers on their own supply
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrgnd rgnd_src 0 {rgnd}
rrgnd rgnd_src rgnd 50
