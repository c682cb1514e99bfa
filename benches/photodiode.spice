.subckt photodiode pd vss iph c0=10f v0=1 phi=0.7 vclamp=0.1 area=100 dark=1
* CHARGE LAW
* The charge is put on a scaled node with a real capacitor, because a lone
* ddt() source leaves ngspice's step control blind and the run stops.
.param qscale=1e14
.param cclamp={c0*((v0+phi)/(vclamp+phi))**(1/3.)}
.func qlaw(v) { v > vclamp ? 1.5*c0*(v0+phi)**(1/3.)*((v+phi)**(2/3.) - (vclamp+phi)**(2/3.)) : cclamp*(v-vclamp) }
Bq charge vss V = {qscale}*qlaw(v(pd,vss))
Cq charge sense {1/qscale}
Vsense sense vss 0
Fq pd vss Vsense 1

* PHOTO AND DARK CURRENT
Gph pd vss iph vss 1e-12 $ control in pA per volt
Bdark pd vss I = {dark*area*363.4e-17}*pow(2, (temper-27)/8) $ n-well/p-sub, area in um2
.ends photodiode
