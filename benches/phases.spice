.subckt phases s1 s2 share rd1 rd2 pix_sel pix_rst load_en vdd vss t0=1u period=21.1u edge=1n
* Row timing as the sequencer makes it, from the row start t0
Vs1 s1_src vss PULSE(0 {vdd} {t0} {edge} {edge} {1.0u-edge} {period})
Vrst pix_rst_src vss PULSE(0 {vdd} {t0+1.1u} {edge} {edge} {1.0u-edge} {period})
Vrd1 rd1_src vss PULSE(0 {vdd} {t0} {edge} {edge} {2.4u-edge} {period})
Vs2 s2_src vss PULSE(0 {vdd} {t0+2.5u} {edge} {edge} {1.0u-edge} {period})
Vrd2 rd2_src vss PULSE(0 {vdd} {t0+2.5u} {edge} {edge} {3.0u-edge} {period})
Vshare share_src vss PULSE(0 {vdd} {t0+4.5u} {edge} {edge} {1.0u-edge} {period})
Vsel pix_sel_src vss PULSE(0 {vdd} {t0} {edge} {edge} {5.5u-edge} {period})
Ven load_en_src vss PULSE(0 {vdd} {t0} {edge} {edge} {5.5u-edge} {period})

* DRIVER IMPEDANCE
Rs1 s1_src s1 1k
Rrst pix_rst_src pix_rst 1k
Rrd1 rd1_src rd1 1k
Rs2 s2_src s2 1k
Rrd2 rd2_src rd2 1k
Rshare share_src share 1k
Rsel pix_sel_src pix_sel 1k
Ren load_en_src load_en 1k
.ends phases
