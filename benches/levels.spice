* DARK STEADY LEVEL
* A replica of the bench pixel, with a supply of its own, and its photodiode node
* held by a source on two more branches for the dark current and the reset
* device's leakage, and for its capacitance on a slow ramp. The search in
* benches/steady.control sets replica_start to the dark steady level and dark_col
* to the column where s2 opens. Its window run holds the photodiode at
* replica_start for a lead-in with the pixel selected and loaded, and then starts
* 0.5 us into S1 of a row, because an operating point that the deck's own
* circuit makes ngspice take by a transient leaves the replica unsettled.
.include benches/photodiode.spice
.include benches/pixel3t.spice
.include benches/phases.spice
.param replica_coarse={vdd-0.35} replica_fine=0 dark_col=0.7 replica_lead=5u
.param replica_start = {replica_coarse + 1e-6*replica_fine}
* the driven column's source sits 50 mV higher, 5 uA across its 10 kOhm
.param dark_source = {dark_col + 0.05}

Vreplica replica_vdd 0 {vdd}
Xreplica_ref replica_ibias replica_vdd 0 reference
Xreplica_bias replica_ibias replica_ib_load replica_ib_buf replica_vdd 0 bias
Vreplica_buf replica_vdd replica_ib_buf 0
Xreplica_load replica_col replica_load_en replica_ib_load replica_vdd 0 col_load
Vreplica_sel replica_sel_src 0 {vdd}
Rreplica_sel replica_sel_src replica_sel 1k
Rreplica_load replica_sel_src replica_load_en 1k
Vreplica_rst replica_rst_src 0 PULSE(0 {vdd} {replica_lead+0.6u} 1n 1n 999n 1)
Rreplica_rst replica_rst_src replica_rst 1k
Vreplica_iph replica_iph 0 0
Xreplica_diode replica_pd 0 replica_iph photodiode
Xreplica_reset replica_vdd replica_rst replica_pd_reset 0 pixel_reset
Vreplica_reset replica_pd_reset replica_pd 0
Xreplica_read replica_col replica_sel replica_pd replica_vdd 0 pixel_readout
Creplica_line replica_col 0 1p

* LEAD-IN
Vreplica_hold replica_hold 0 {replica_start}
Vreplica_release replica_release 0 PWL(0 1 {replica_lead} 1 {replica_lead+1n} 0)
Sreplica_hold replica_pd replica_hold replica_release 0 replica_switch
.model replica_switch sw vt=0.5 vh=0.2 ron=1 roff=1e20

* CHARGE METER
* Integrated by the same rule as the reset device's charges, 1 V per fC. The
* search leaves the resistor at 1 Ohm, so the deck's own DC and AC analyses see
* no floating node.
.param replica_meter_r=1e20
Freplica_meter 0 replica_meter Vreplica_reset 1
Creplica_meter replica_meter 0 1f
Rreplica_meter replica_meter 0 {replica_meter_r}
.ic v(replica_meter)=0

* HELD NODE
Vreplica_node replica_node 0 PWL(0 {vdd-0.45} 2u {vdd-0.45} 4u {vdd-0.25})
Vreplica_dark replica_node replica_dark_pd 0
Xreplica_dark replica_dark_pd 0 0 photodiode
Vreplica_leak replica_node replica_leak_pd 0
Xreplica_leak replica_vdd 0 replica_leak_pd 0 pixel_reset
Breplica_ut replica_ut 0 V = 8.617333262e-5*(temper + 273.15)
