* corner ss: slow MOS, 1.08 V, 125 C
.lib cornerMOSlv.lib mos_ss
.param vsup = 1.08
.temp 125
