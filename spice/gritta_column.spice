.subckt gritta_column col out ibias clk rst_n start trim0 trim1 trim2 trim3 trim4 pix_sel pix_rst phase0 phase1 vdd vss
Xseq clk rst_n start s1 s2 share rd1 rd2 pix_sel pix_rst load_en phase0 phase1 vdd vss sequencer
Xanalog col out ibias s1 s2 share rd1 rd2 load_en trim0 trim1 trim2 trim3 trim4 vdd vss column_analog
.ends gritta_column
