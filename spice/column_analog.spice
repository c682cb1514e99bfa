.subckt column_analog col out ibias s1 s2 share rd1 rd2 load_en trim0 trim1 trim2 trim3 trim4 vdd vss
Xbias ibias ib_load ib_buf vdd vss bias
Xload col load_en ib_load vdd vss col_load
Xcore col h1 h2 s1 s2 share vdd vss sampling_core
Xsel h1 h2 in rd1 rd2 vdd vss selector
Xbuf in out out ib_buf trim0 trim1 trim2 trim3 trim4 vdd vss buffer

* WIRE ESTIMATES
Ccol col vss 60f $ column pin to load and core, about 300 um
Cin in vss 0.5f $ selector to buffer input, placed side by side
Cout out vss 20f $ buffer to the output pin, about 100 um
Cbias ib_buf vss 10f $ bias line to the buffer
.ends column_analog
