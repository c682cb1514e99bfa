* Gritta readout: column, pixel and sequencer from the dark steady level, a settling row, a dark row and 8 rows from 5 fA to 150 pA
.include spice/column_analog.spice
.include spice/gritta_column.spice
.include build/rtl/sequencer.spice
.include benches/photodiode.spice
.include benches/pixel3t.spice
.include benches/phases.spice
.include benches/reference.spice

* RUN SETTINGS
* rows=0 stops the clock for the steady-state search
.param rows=1 pd_start=1.2 src_start=0.6 replica_start=1.2

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Xref ibias vdd 0 reference
Rref vdd ibias 100Meg

* CLOCK, RUNNING ONLY AROUND EACH ROW
* Rows repeat every 211 cycles. The window opens and closes while the clock is low.
* The clock source idles during the steady-state search, because its edges are breakpoints even while the window is shut.
Vfree free 0 PULSE(0 {vdd} 50n 1n 1n 49n {rows > 0 ? 100n : 1m})
Vwindow window 0 PULSE(0 {rows} 0.82u 1n 1n 5.6u 21.1u)
Bclk clk_src 0 V = v(free)*v(window)
Rclk clk_src clk 1k
Vrst rst_src 0 PWL(0 0 0.3u 0 0.301u {vdd})
Rrst rst_src rst_n 1k
Vstart start_src 0 PULSE(0 {rows*vdd} 0.8u 1n 1n 100n 21.1u)
Rstart start_src start 1k

* TRIM AT MID CODE
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {vdd}

* COLUMN
Xcol col out ibias clk rst_n start trim_low trim_low trim_low trim_low trim_high pix_sel pix_rst phase0 phase1 vdd 0 gritta_column
Cline col 0 1p
Cnext out 0 2p
Csel pix_sel 0 50f
Crst pix_rst 0 50f
Cphase0 phase0 0 5f
Cphase1 phase1 0 5f

* PIXEL: two dark rows, then 5 fA to 150 pA in 8 logarithmic steps, each starting after the previous reset
Xpix col pix_sel pix_rst iph vpix 0 pixel3t
.ic v(xpix.pd)={pd_start} v(xpix.xread.src)={src_start}
Viph iph 0 PWL(0.000u 0 24.100u 0 24.110u 0.005 45.200u 0.005 45.210u 0.02181 66.300u 0.02181
+ 66.310u 0.09509 87.400u 0.09509 87.410u 0.4147 108.500u 0.4147 108.510u 1.809 129.600u 1.809
+ 129.610u 7.887 150.700u 7.887 150.710u 34.4 171.800u 34.4 171.810u 150)

* REPLICA FOR THE STEADY STATE
* A pixel on bench phases, whose one-row map gives the steady level of the soft reset.
* It has a supply of its own, so its current stays out of the column power.
* Its rows start 0.5 us before t=0, so each search run starts and ends in S1 with the
* follower's source tied to the photodiode by the load.
Vrep vrep 0 {vdd}
Xrep_bias rep_ibias rep_ib_load rep_ib_buf vrep 0 bias
Xrep_ref rep_ibias vrep 0 reference
Vrep_buf vrep rep_ib_buf 0
Xrep_load rep_col rep_load_en rep_ib_load vrep 0 col_load
Xrep_phase rep_s1 rep_s2 rep_share rep_rd1 rep_rd2 rep_sel rep_rst rep_load_en vrep 0 phases t0=-0.5u
Xrep rep_col rep_sel rep_rst rep_iph vrep 0 pixel3t
Vrep_iph rep_iph 0 0
Crep_line rep_col 0 1p
Crep_s1 rep_s1 0 1f
Crep_s2 rep_s2 0 1f
Crep_share rep_share 0 1f
Crep_rd1 rep_rd1 0 1f
Crep_rd2 rep_rd2 0 1f
.ic v(xrep.pd)={replica_start}

.save v(vdd) v(col) v(out) v(xcol.s1) v(xcol.s2) v(xcol.rd1) v(xcol.share) v(xcol.xanalog.h2) i(vdd) i(vpix) v(xrep.pd) v(xrep.xread.src)
.tran 2n 211.9u 0 10n

.control
* DARK STEADY LEVEL
* The fixed point of the replica's one-row map is bracketed and found by regula
* falsi (Illinois). The 5 fA steady level lies within 0.2 mV of it at every corner,
* so the first level row starts near its own steady level too.
* Vectors are lost at every new plot, so the search keeps its state in variables.
alterparam rows=0
set start_v = 1.0
set stage_v = 0
set done_v = 0
set side_v = 0
repeat 16
  if $done_v = 0
    alterparam replica_start = $start_v
    reset
    tran 10n 21.15u 0 200n
    meas tran after find v(xrep.pd) at=21.1u
    meas tran pre_pd find v(xrep.pd) at=19.75u
    meas tran pre_src find v(xrep.xread.src) at=19.75u
    set pre_pd_v = "$&pre_pd"
    set pre_src_v = "$&pre_src"
    let start = $start_v
    let gap = after - start
    if $stage_v = 0
      * one row from 1 V gives a level near the fixed point to bracket it
      let low = after - 0.02
      set start_v = "$&low"
      set stage_v = 1
    else
      if $stage_v = 1
        set low_v = "$&start"
        set low_gap_v = "$&gap"
        let high = start + 0.17
        set start_v = "$&high"
        set stage_v = 2
      else
        let low = $low_v
        let low_gap = $low_gap_v
        if $stage_v = 2
          if gap*low_gap > 0
            echo "Error: the steady level is not bracketed"
            quit 1
          end
          let high = start
          let high_gap = gap
          set stage_v = 3
        else
          let high = $high_v
          let high_gap = $high_gap_v
          if abs(gap) < 50u
            set done_v = 1
          else
            if gap*high_gap < 0
              let low = high
              let low_gap = high_gap
              set side_v = 0
            else
              if $side_v = 1
                let low_gap = low_gap/2
              end
              set side_v = 1
            end
            let high = start
            let high_gap = gap
          end
        end
        if $done_v = 0
          let next = high - high_gap*(high - low)/(high_gap - low_gap)
          set start_v = "$&next"
          set low_v = "$&low"
          set low_gap_v = "$&low_gap"
          set high_v = "$&high"
          set high_gap_v = "$&high_gap"
        end
      end
    end
  end
end
if $done_v = 0
  echo "Error: no steady level within 16 one-row runs"
  quit 1
end
echo "steady_pd = $start_v"

* MAIN RUN
* The column's row starts 0.85 us after t=0, so the pixel takes the replica's photodiode
* and floating follower source from 0.85 us before the replica's next row. Both are set,
* because the follower's gate couples the photodiode's charge to its source.
echo "start_pd = $pre_pd_v"
echo "start_src = $pre_src_v"
alterparam rows=1
alterparam pd_start=$pre_pd_v
alterparam src_start=$pre_src_v
reset
run
write readout.raw v(col) v(out) v(xcol.s1) v(xcol.s2) v(xcol.rd1) v(xcol.share) v(xcol.xanalog.h2)
meas tran idd avg i(vdd) from=43.05u to=211.85u
meas tran ipix avg i(vpix) from=43.05u to=211.85u
meas tran supply avg v(vdd) from=43.05u to=211.85u
let power = -(idd + ipix)*supply*1e6
echo "power_uw = $&power"
.endc
.end
