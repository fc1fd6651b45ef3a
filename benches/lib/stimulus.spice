* Echo tone for the DULTRA benches

* about 0.4 Vpp at OUT through 1122 Ohm (61 dBOhm)
.param tone_freq=35meg
.param tone_amp=178u
