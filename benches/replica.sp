Simgard replica bitline beside a real bitline pair, a read then a write
* ==============================================================================
* replica.sp : replica bitline timing against a real bitline
* ==============================================================================

* corner, replaced by the sign-off header
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 vdda=1.2
* The shunts (1 pA a node) let the threshold sweep's operating point, which
* has no stored states to start from, converge at ss_cold.
.options method=gear reltol=1e-4 rshunt=1e12

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/bitcell_lean.spice
.include ../build/xschem/precharge.spice
.include ../build/xschem/write_driver.spice
.include ../build/xschem/read_mux.spice
.include ../build/xschem/strongarm.spice
.include ../build/xschem/col_control.spice
.include ../build/xschem/dec_wldriver.spice
.include ../build/xschem/dec_selgate.spice
.include ../build/xschem/dec_inv.spice
.include ../blocks/replica.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The replica has a supply of its own, so that its energy is measured apart.

Vvdd     VDD     0 {vdd}
Vvdda    VDDA    0 {vdda}
Vreplica VDDA_R  0 {vdda}
Vbench   BENCH   0 {vdd}
* stands in for the footer while awake
Rvssa    VSSA    0 10

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* A read from 1 ns, a write from 6 ns. The real wordline and the replica
* wordline come from two decoder drivers fed by one edge, as the decoder's row
* and replica row, and both fall with SAE through their select inputs.

Vpch_n   pch_n_in 0 pwl(0 0 0.8n 0 0.85n {vdd} 3.5n {vdd} 3.55n 0 5.8n 0 5.85n {vdd} 8.5n {vdd} 8.55n 0)
Xbuf_pch PCH_N    pch_n_in BENCH 0 sg13g2_buf_4
Vread    read_in  0 pwl(0 0 0.85n 0 0.9n {vdd} 3.45n {vdd} 3.5n 0)
Xbuf_rd  READ     read_in  BENCH 0 sg13g2_buf_1
Vwl      wl_in    0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0 6n 0 6.05n {vdd} 7.5n {vdd} 7.55n 0)
Xbuf_wl  WL_N     wl_in    BENCH 0 sg13g2_buf_2

* select line of the read row, gated by SAE, with the other fifteen drivers' inputs
Xselgate SEL_N SAE_ROW SELD VDD 0 dec_selgate
Vsel_n   SEL_N 0 0
Cseld    SELD 0 28.16f
Xselnmos 0 SELD 0 0 sg13_lv_nmos w=24u l=0.13u ng=1 m=1
Xselpmos VDD SELD VDD VDD sg13_lv_pmos w=18u l=0.13u ng=1 m=1

* wordline of the read row: wire and the access gates of its seven other cells
Xrow     WL_N SELD WL  VDD 0 dec_wldriver
Cwl      WL   0   19.2f
Xwlgates 0 WL 0 0 sg13_lv_nmos w=7u l=0.2u ng=1 m=1

* replica row of the decoder: wire, the replica column's eight read cells
* at the far end, and the WLR buffer
Xrepl_sel SAE_ROW REPL_SEL VDD 0 dec_inv
Xrow_r   WL_N REPL_SEL RWL VDD 0 dec_wldriver
Crwl     RWL  0   19.2f
Xwlr_buf RWL WLR_N VDD 0 dec_inv
Xwlr_buf2 WLR_N WLR VDD 0 dec_inv
Cwlr     WLR  0   28.16f

* ------------------------------------------------------------------------------
* Real bitline pair
* ------------------------------------------------------------------------------
* Cell 0 is read at Q = 0; the fifteen others hold 1 and leak onto BLB.

Xcell0  WL  BL BLB VDDA VSSA 0 bitcell_lean
Xcell1  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell2  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell3  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell4  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell5  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell6  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell7  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell8  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell9  0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell10 0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell11 0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell12 0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell13 0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell14 0   BL BLB VDDA VSSA 0 bitcell_lean
Xcell15 0   BL BLB VDDA VSSA 0 bitcell_lean
Cbl      BL   0 28.16f
Cblb     BLB  0 28.16f

Xprecharge PCH_N BL BLB VDDA precharge
Xwrite   WSEL0 WSEL1 WDEN_N 0 BL BLB PAIR PAIR_B VDD 0 write_driver
Xmux     SEL0_N SEL1_N BL BLB PAIR PAIR_B RBL RBLB VDD read_mux
Crbl     RBL  0 2.4f
Crblb    RBLB 0 2.4f
Cpair    PAIR   0 28.16f
Cpairb   PAIR_B 0 28.16f
Vpair    PAIR_S 0 {vdda}
Rpair    PAIR_S PAIR 100
Rpairb   PAIR_S PAIR_B 100

* ------------------------------------------------------------------------------
* Replica and the sense enable path
* ------------------------------------------------------------------------------
* The threshold gate is the sequencer's kit AOI21 with the flag input held
* off, SAE = READ and not RBLR. SAE drives the column's driver beside it and
* the SAE_ROW buffer, which drives 96 um of wire to the decoder's two select
* gates and the replica row's select inverter.

Xreplica RWL READ RBLR PCH_N VDD VDDA_R 0 0 replica_column
Xread_n  READ_N READ VDD 0 sg13g2_inv_1
Xthreshold SAE RBLR VDD READ_N VDD 0 sg13g2_a21oi_2
Csae     SAE  0 4.8f
Xsae_row SAE_ROW SAE VDD 0 sg13g2_buf_4
Csae_row SAE_ROW 0 19.2f
Xselgate1 VDD SAE_ROW SELD1 VDD 0 dec_selgate
Cseld1   SELD1 0 28.16f

* 30 fC strike on RBLR in the write, 0.6667 mA times the 45 ps between the time constants
Istrike  RBLR 0 EXP(0 0.6667m 6.4n 5p 6.4n 50p)
Xcontrol 0 BENCH 0 SAE SEL0_N SEL1_N WSEL0 WSEL1 WDEN_N SAE_DRIVE VDD 0 col_control
Csaedrive SAE_DRIVE 0 19.2f
Xsense0  SAE_DRIVE RBL RBLB OUTP0 OUTN0 VDD 0 strongarm
Xsense1  SAE_DRIVE VDDA VDDA OUTP1 OUTN1 VDD 0 strongarm
Xsense2  SAE_DRIVE VDDA VDDA OUTP2 OUTN2 VDD 0 strongarm
Xsense3  SAE_DRIVE VDDA VDDA OUTP3 OUTN3 VDD 0 strongarm
Xsense4  SAE_DRIVE VDDA VDDA OUTP4 OUTN4 VDD 0 strongarm
Xsense5  SAE_DRIVE VDDA VDDA OUTP5 OUTN5 VDD 0 strongarm
Xsense6  SAE_DRIVE VDDA VDDA OUTP6 OUTN6 VDD 0 strongarm
Xsense7  SAE_DRIVE VDDA VDDA OUTP7 OUTN7 VDD 0 strongarm

* threshold gate on its own, for its switching level
Vsweep   SWEEP 0 0
Xlevel   LEVEL SWEEP VDD 0 VDD 0 sg13g2_a21oi_2

* ------------------------------------------------------------------------------
* Stored states
* ------------------------------------------------------------------------------

.ic v(xcell0.q)=0 v(xcell0.qb)={vdda} v(xcell0.s0)={vdda} v(xcell0.s1)=0
.ic v(xcell0.xc0.1)={vdda} v(xcell0.xc1.1)=0
.ic v(xcell1.q)={vdda} v(xcell1.qb)=0 v(xcell1.s0)=0 v(xcell1.s1)={vdda}
.ic v(xcell1.xc0.1)=0 v(xcell1.xc1.1)={vdda}
.ic v(xcell2.q)={vdda} v(xcell2.qb)=0 v(xcell2.s0)=0 v(xcell2.s1)={vdda}
.ic v(xcell2.xc0.1)=0 v(xcell2.xc1.1)={vdda}
.ic v(xcell3.q)={vdda} v(xcell3.qb)=0 v(xcell3.s0)=0 v(xcell3.s1)={vdda}
.ic v(xcell3.xc0.1)=0 v(xcell3.xc1.1)={vdda}
.ic v(xcell4.q)={vdda} v(xcell4.qb)=0 v(xcell4.s0)=0 v(xcell4.s1)={vdda}
.ic v(xcell4.xc0.1)=0 v(xcell4.xc1.1)={vdda}
.ic v(xcell5.q)={vdda} v(xcell5.qb)=0 v(xcell5.s0)=0 v(xcell5.s1)={vdda}
.ic v(xcell5.xc0.1)=0 v(xcell5.xc1.1)={vdda}
.ic v(xcell6.q)={vdda} v(xcell6.qb)=0 v(xcell6.s0)=0 v(xcell6.s1)={vdda}
.ic v(xcell6.xc0.1)=0 v(xcell6.xc1.1)={vdda}
.ic v(xcell7.q)={vdda} v(xcell7.qb)=0 v(xcell7.s0)=0 v(xcell7.s1)={vdda}
.ic v(xcell7.xc0.1)=0 v(xcell7.xc1.1)={vdda}
.ic v(xcell8.q)={vdda} v(xcell8.qb)=0 v(xcell8.s0)=0 v(xcell8.s1)={vdda}
.ic v(xcell8.xc0.1)=0 v(xcell8.xc1.1)={vdda}
.ic v(xcell9.q)={vdda} v(xcell9.qb)=0 v(xcell9.s0)=0 v(xcell9.s1)={vdda}
.ic v(xcell9.xc0.1)=0 v(xcell9.xc1.1)={vdda}
.ic v(xcell10.q)={vdda} v(xcell10.qb)=0 v(xcell10.s0)=0 v(xcell10.s1)={vdda}
.ic v(xcell10.xc0.1)=0 v(xcell10.xc1.1)={vdda}
.ic v(xcell11.q)={vdda} v(xcell11.qb)=0 v(xcell11.s0)=0 v(xcell11.s1)={vdda}
.ic v(xcell11.xc0.1)=0 v(xcell11.xc1.1)={vdda}
.ic v(xcell12.q)={vdda} v(xcell12.qb)=0 v(xcell12.s0)=0 v(xcell12.s1)={vdda}
.ic v(xcell12.xc0.1)=0 v(xcell12.xc1.1)={vdda}
.ic v(xcell13.q)={vdda} v(xcell13.qb)=0 v(xcell13.s0)=0 v(xcell13.s1)={vdda}
.ic v(xcell13.xc0.1)=0 v(xcell13.xc1.1)={vdda}
.ic v(xcell14.q)={vdda} v(xcell14.qb)=0 v(xcell14.s0)=0 v(xcell14.s1)={vdda}
.ic v(xcell14.xc0.1)=0 v(xcell14.xc1.1)={vdda}
.ic v(xcell15.q)={vdda} v(xcell15.qb)=0 v(xcell15.s0)=0 v(xcell15.s1)={vdda}
.ic v(xcell15.xc0.1)=0 v(xcell15.xc1.1)={vdda}


.control
set num_threads=1

* switching level of the threshold gate, input rising and falling alike
dc Vsweep 0 1.4 1m
let half = 0.5*v(vdd)[0]
let vth = -1
meas dc vth find v(sweep) when v(level)=$&half > /dev/null
set level = $&vth

save VDDA WL WLR RWL RBLR BL BLB SAE SAE_DRIVE vreplica#branch
tran 5p 10n 0 10p

let supply = v(vdda)[0]
let half   = 0.5*supply
let vth    = $level
let threshold_mv = 1000*vth

* read: the replica wordline at 50% to RBLR through the threshold and to SAE at the amplifiers
* A failed measure leaves a failing figure.
let t_wlr = -1
let t_cross = -1
let t_sae = -1
meas tran t_wlr   when v(rwl)=$&half rise=1 > /dev/null
meas tran t_cross when v(rblr)=$&vth fall=1 td=0.9n > /dev/null
meas tran t_sae   when v(sae_drive)=$&half rise=1 > /dev/null
let t_rwl = -1
let t_gate = -1
let t_wl = -1
let t_wloff = -1
meas tran t_wl    when v(wl)=$&half rise=1 td=0.9n > /dev/null
meas tran t_wloff when v(wl)=$&half fall=1 td=0.9n > /dev/null
meas tran t_gate  when v(sae)=$&half rise=1 > /dev/null
let rblr_delay_ps = 1000
let sae_delay_ps = 1000
let wordline_lag_ps = 1000
let wl_off_ps = 1000
let sense_path_ps = 1000
let threshold_gate_ps = 1000
if (t_wlr gt 0) & (t_wl gt 0)
  let wordline_lag_ps = 1e12*(t_wlr - t_wl)
end
if (t_gate gt 0) & (t_wloff gt t_gate)
  let wl_off_ps = 1e12*(t_wloff - t_gate)
end
if (t_cross gt 0) & (t_sae gt t_cross)
  let sense_path_ps = 1e12*(t_sae - t_cross)
end
if (t_cross gt 0) & (t_gate gt t_cross)
  let threshold_gate_ps = 1e12*(t_gate - t_cross)
end
if (t_wlr gt 0) & (t_cross gt t_wlr)
  let rblr_delay_ps = 1e12*(t_cross - t_wlr)
end
if (t_wlr gt 0) & (t_sae gt t_wlr)
  let sae_delay_ps = 1e12*(t_sae - t_wlr)
end

* real bitline at the crossing, and the pair at SAE
let bl_drop_mv = 0
let dv_sae_mv = 0
let bl_slope_v_per_ns = 0
if t_cross gt 0
  let sample = -1
  meas tran sample find v(bl) at=$&t_cross > /dev/null
  let bl_drop_mv = 1000*(supply - sample)
end
if t_sae gt 0
  let sample = -1
  meas tran sample find v(blb) at=$&t_sae > /dev/null
  let upper = sample
  let sample = -1
  meas tran sample find v(bl) at=$&t_sae > /dev/null
  let lower = sample
  let dv_sae_mv = 1000*(upper - lower)
  let t_before = t_sae - 20p
  let sample = -1
  meas tran sample find v(bl) at=$&t_before > /dev/null
  let bl_slope_v_per_ns = 1e-9*(sample - lower)/20p
end

* replica energy of the read, through the restore
let charge = 1
meas tran charge integ vreplica#branch from=0.9n to=5.5n > /dev/null
let energy_fj = -1e15*charge*supply

* read bitline swing: the lowest level of BL before the precharge returns
let sample = -1
meas tran sample min v(bl) from=0.9n to=3.5n > /dev/null
let bl_swing_mv = 1000*(supply - sample)

* write: the replica wordline high with READ low, and a strike on RBLR, with
* no sense start; a failed measure leaves SAE at the supply
let rblr_write_min_mv = 0
let sample = -1
meas tran sample min v(rblr) from=5.9n to=10n > /dev/null
let rblr_write_min_mv = 1000*sample
let sample = 99
meas tran sample max v(sae) from=5.9n to=10n > /dev/null
let sae_write_mv = 1000*sample
let sae_write_ratio = sample/supply

echo "threshold_mv = $&threshold_mv"
echo "rblr_delay_ps = $&rblr_delay_ps"
echo "bl_drop_mv = $&bl_drop_mv"
echo "wordline_lag_ps = $&wordline_lag_ps"
echo "wl_off_ps = $&wl_off_ps"
echo "bl_swing_mv = $&bl_swing_mv"
echo "threshold_gate_ps = $&threshold_gate_ps"
echo "sense_path_ps = $&sense_path_ps"
echo "sae_delay_ps = $&sae_delay_ps"
echo "dv_sae_mv = $&dv_sae_mv"
echo "bl_slope_v_per_ns = $&bl_slope_v_per_ns"
echo "energy_fj = $&energy_fj"
echo "rblr_write_min_mv = $&rblr_write_min_mv"
echo "sae_write_mv = $&sae_write_mv"
echo "sae_write_ratio = $&sae_write_ratio"
.endc

.end
