* DARK STEADY LEVEL
* A replica of the bench pixel on bench phases, with a supply of its own. The
* search in benches/steady.control sets replica_start to the fixed point of its
* one-row map and dark_col to the column after that row's reset. Its rows start
* 0.5 us before t=0, so each search run starts and ends in S1, with the
* follower's source tied to the photodiode by the load.
.include benches/photodiode.spice
.include benches/pixel3t.spice
.include benches/phases.spice
.param replica_start=1.0 dark_col=0.7
* the driven column's source sits 50 mV higher, 5 uA across its 10 kOhm
.param dark_source = {dark_col + 0.05}

Vreplica replica_vdd 0 {vdd}
Xreplica_ref replica_ibias replica_vdd 0 reference
Xreplica_bias replica_ibias replica_ib_load replica_ib_buf replica_vdd 0 bias
Vreplica_buf replica_vdd replica_ib_buf 0
Xreplica_load replica_col replica_load_en replica_ib_load replica_vdd 0 col_load
Xreplica_phase replica_s1 replica_s2 replica_share replica_rd1 replica_rd2 replica_sel replica_rst replica_load_en replica_vdd 0 phases t0=-0.5u
Xreplica replica_col replica_sel replica_rst replica_iph replica_vdd 0 pixel3t
Vreplica_iph replica_iph 0 0
Creplica_line replica_col 0 1p
Creplica_s1 replica_s1 0 1f
Creplica_s2 replica_s2 0 1f
Creplica_share replica_share 0 1f
Creplica_rd1 replica_rd1 0 1f
Creplica_rd2 replica_rd2 0 1f
.ic v(xreplica.pd)={replica_start}
