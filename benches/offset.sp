* ==============================================================================
* offset.sp : StrongARM input offset by bisection
* ==============================================================================
* One bit of the column's read path: the selected column's bitlines held by
* sources around a common level 65 mV below VDDA (half the development at
* sense enable), the unselected pair at VDDA, the PMOS read mux and the 2 fF
* read lines, the StrongARM, the SR latch with its output buffer into a kit
* register input and 10 fF. SAE comes from col_control's driver. The other
* seven amplifiers on SAE_DRIVE are left out: they slow its edge and moved the
* offset by under 2 mV at tt, for 70% more simulation time.
*
* A run is one mismatch sample and keeps it across alterparam and reset, so
* the search for the input difference vid = BL - BLB at which the decision
* flips repeats a short transient (bisection over +-250 mV, 9 steps, 1 mV).
* A latch whose load on the amplifier depends on the value it holds pulls the
* decision toward the previous read, so the search runs with the latch
* holding 0 and holding 1. offset_mv is the mean of the two, with its sign;
* history_mv is half their difference. A search whose ends do not read 0 and 1
* prints 1000 for both.
*
* Supplies and models come from the sign-off header (corner parameters vdd and
* vdda); run with: signoff sim signoff/simgard.toml offset --corner tt

.include ../build/xschem/strongarm.spice
.include ../build/xschem/sr_latch.spice
.include ../build/xschem/read_mux.spice
.include ../build/xschem/col_control.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* input difference and common level below VDDA
.param vid=0
.param vdrop=0.065

* supplies
Vvdd     VDD     0  {vdd}
Vvdda    VDDA    0  {vdda}
Vbench   VBENCH  0  {vdd}

* bitlines: the selected pair around the common level, the other precharged
Vbl0     BL0     0  {vdda-vdrop+vid/2}
Vblb0    BLB0    0  {vdda-vdrop-vid/2}
Vbl1     BL1     0  {vdda}
Vblb1    BLB1    0  {vdda}

* controls through kit buffers: column 0 selected, no write, SAE at 0.3 ns
Vsel0_src  SEL0_SRC  0  {vdd}
Vsel1_src  SEL1_SRC  0  0
Vwden_src  WDEN_SRC  0  0
Vsae_src   SAE_SRC   0  PWL(0 0 0.3n 0 0.35n {vdd})
Xdrive_sel0  SEL0  SEL0_SRC  VBENCH 0 sg13g2_buf_1
Xdrive_sel1  SEL1  SEL1_SRC  VBENCH 0 sg13g2_buf_1
Xdrive_wden  WDEN  WDEN_SRC  VBENCH 0 sg13g2_buf_1
Xdrive_sae   SAE   SAE_SRC   VBENCH 0 sg13g2_buf_1

* column control and its wires, 96 um each across eight 12 um bit slices
Xcontrol   SEL0 SEL1 WDEN SAE SEL0_N SEL1_N WSEL0 WSEL1 WDEN_N SAE_DRIVE VDD 0 col_control
Csel0n     SEL0_N     0  19.2f
Csel1n     SEL1_N     0  19.2f
Cwsel0     WSEL0      0  19.2f
Cwsel1     WSEL1      0  19.2f
Cwdenn     WDEN_N     0  19.2f
Csaedrive  SAE_DRIVE  0  19.2f

* read path of bit 0; read lines 12 um
Xmux     SEL0_N SEL1_N BL0 BLB0 BL1 BLB1 RBL RBLB VDD read_mux
Crbl     RBL   0  2.4f
Crblb    RBLB  0  2.4f
Xsense   SAE_DRIVE RBL RBLB RESET_N SET_N VDD 0 strongarm
Xlatch   SET_N RESET_N DOUT VDD 0 sr_latch

* output load: a kit register input and 10 fF
Xload    LOAD_Q 0 DOUT VBENCH VBENCH 0 sg13g2_dfrbpq_1
Cload    DOUT   0  10f

* latch state before the decision: 0 holds DOUT low, 1 holds it high
.param held=0
.ic v(Xlatch.Q)={held*vdd} v(Xlatch.QB)={(1-held)*vdd}

.control
set num_threads=1
save v(DOUT) v(SET_N) v(RESET_N) v(VDD)

* One transient gives the decision d (1 when DOUT ends high) and the
* amplifier's split s (RESET_N - SET_N, positive for a 1). Results are kept in
* shell variables, because each transient's plot is destroyed after use.
let span  = 0.25
let steps = 9
foreach state 0 1
  alterparam held = $state
  let lo = -span
  let hi = span
  let ends = 0
  foreach end $&lo $&hi
    alterparam vid = $end
    reset
    tran 10p 1n
    let gap   = v(RESET_N) - v(SET_N)
    let level = v(DOUT) / v(VDD)
    let s_end = gap[length(gap) - 1]
    let d_end = level[length(level) - 1]
    set s = $&s_end
    set d = $&d_end
    destroy all
    * the end below must read 0 and the end above 1, latch and amplifier agreeing
    if ($d gt 0.5) eq ($end gt 0)
      if ($s gt 0) eq ($end gt 0)
        let ends = ends + 1
      end
    end
  end
  let found = 1000
  if ends eq 2
    let n = 0
    while n lt steps
      let mid = (lo + hi) / 2
      alterparam vid = $&mid
      reset
      tran 10p 1n
      let gap   = v(RESET_N) - v(SET_N)
      let s_end = gap[length(gap) - 1]
      set s = $&s_end
      destroy all
      if $s gt 0
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    let found = (lo + hi) / 2 * 1000
  else
    echo "offset search failed: -250 mV and +250 mV do not read 0 and 1 with the latch holding $state"
  end
  let held$state = found
end

* amplifier offset with the latch's memory cancelled, and that memory
let offset_held0_mv = held0
let offset_held1_mv = held1
let offset_mv  = (held0 + held1) / 2
let history_mv = (held0 - held1) / 2
if (held0 ge 1000) | (held1 ge 1000)
  let offset_mv  = 1000
  let history_mv = 1000
end
print offset_held0_mv
print offset_held1_mv
print offset_mv
print history_mv
.endc

.end
