.subckt drivencolumn col level1 level2 vss t0=1u period=21.1u
* Column at level1 until the reset, then at level2 until the end of SHARE, from 10 kOhm
Vwindow window vss PULSE(0 1 {t0+1.1u} 100n 100n 4.3u {period})
Bcolumn drive vss V = v(level1) + (v(level2) - v(level1))*v(window)
Rcolumn drive col 10k
.ends drivencolumn
