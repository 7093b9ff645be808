* corner tt: typical MOS, 1.20 V, 25 C
.lib cornerMOSlv.lib mos_tt
.param vsup = 1.2
.temp 25
