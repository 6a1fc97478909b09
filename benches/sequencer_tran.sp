* ==============================================================================
* sequencer_tran.sp : sequencer phases on transistors, write then reads
* ==============================================================================
* Edges at 10 ns (write 0xA5 to word 0x13), 20 ns (read word 0x0C) and
* 30 ns (EN low). Times print in ns from the CLK edge at the sequencer pin;
* energies are per cycle from VDD, loads included, with the input changes
* of the next cycle counted apart.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2 vdda=1.2

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/sequencer/sequencer.spice

* supplies
* The sequencer runs on VDD alone; input buffers and the replica stand-in
* have a bench supply of their own.
VDD     vdd    0  {vdd}
VBENCH  vbench 0  {vdd}

* input sources
* Inputs change at 17 ns and 27 ns only, after CLK falls.
VCLK    clk_s    0  pulse(0 {vdd} 10n 50p 50p 4.95n 10n)
VRST    rst_s    0  pwl(0 0 3n 0 3.05n {vdd})
VEN     en_s     0  pwl(0 {vdd} 27n {vdd} 27.05n 0)
VSLEEP  sleep_s  0  0
VWE     we_s     0  pwl(0 {vdd} 17n {vdd} 17.05n 0)
VHI     hi_s     0  {vdd}
VLO     lo_s     0  0
VRISE   rise_s   0  pwl(0 0 17n 0 17.05n {vdd})
VFALL   fall_s   0  pwl(0 {vdd} 17n {vdd} 17.05n 0)

* input buffers
* address 0x13 then 0x0C; data 0xA5 then 0x5A
XBCLK   clk    clk_s    vbench 0  sg13g2_buf_1
XBRST   rst_n  rst_s    vbench 0  sg13g2_buf_1
XBEN    en     en_s     vbench 0  sg13g2_buf_1
XBSLEEP sleep  sleep_s  vbench 0  sg13g2_buf_1
XBWE    we     we_s     vbench 0  sg13g2_buf_1
XBA0    addr0  fall_s   vbench 0  sg13g2_buf_1
XBA1    addr1  fall_s   vbench 0  sg13g2_buf_1
XBA2    addr2  rise_s   vbench 0  sg13g2_buf_1
XBA3    addr3  rise_s   vbench 0  sg13g2_buf_1
XBA4    addr4  fall_s   vbench 0  sg13g2_buf_1
XBD0    din0   fall_s   vbench 0  sg13g2_buf_1
XBD1    din1   rise_s   vbench 0  sg13g2_buf_1
XBD2    din2   fall_s   vbench 0  sg13g2_buf_1
XBD3    din3   rise_s   vbench 0  sg13g2_buf_1
XBD4    din4   rise_s   vbench 0  sg13g2_buf_1
XBD5    din5   fall_s   vbench 0  sg13g2_buf_1
XBD6    din6   rise_s   vbench 0  sg13g2_buf_1
XBD7    din7   fall_s   vbench 0  sg13g2_buf_1

* sequencer
XSEQ clk rst_n en sleep we addr0 addr1 addr2 addr3 addr4
+    din0 din1 din2 din3 din4 din5 din6 din7 wlr rblr
+    read pch_n wlen wden sae sae_row sleep_n a0 a1 a2 a3 sel0 sel1
+    d0 d1 d2 d3 d4 d5 d6 d7 vdd 0 sequencer

* replica wordline stand-in
* Five kit buffers with 10 fF each give WLR about 0.5 ns after WLEN at tt,
* as the decoder's replica row returns it.
XR1 r1  wlen vbench 0 sg13g2_buf_1
XR2 r2  r1   vbench 0 sg13g2_buf_1
XR3 r3  r2   vbench 0 sg13g2_buf_1
XR4 r4  r3   vbench 0 sg13g2_buf_1
XR5 wlr r4   vbench 0 sg13g2_buf_1
CR1 r1  0  10f
CR2 r2  0  10f
CR3 r3  0  10f
CR4 r4  0  10f

* replica bitline stand-in
* Precharged by PCH_N and pulled down through one NMOS while WLR and READ
* are high, so RBLR crosses mid-rail about 0.2 ns after WLR at tt.
XRG  rwl_n wlr  read   vbench 0 sg13g2_nand2_1
XRW  rwl   rwl_n vbench 0 sg13g2_inv_1
XRP  rblr  pch_n vbench vbench sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XRD  rblr  rwl   0      0      sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
CRB  rblr  0  60f

* output loads, estimated
* 96 um wire across the array at 0.2 fF/um is 19.2 fF; the rest is gate load
CPCH   pch_n   0  93.2f $ 96 um wire, 48 precharge and equalise PMOS gates
CWLEN  wlen    0  53.2f $ 96 um wire, predecode NAND and replica gates
CREAD  read    0  11.6f $ 48 um wire, replica wordline NAND
CWDEN  wden    0  53.2f $ 96 um wire, 8 write drivers
CSAE   sae     0  10.8f $ 24 um wire, the column's SAE driver input
CSAER  sae_row 0  32.0f $ 96 um wire, two select gates and the replica row's inverter
CSLEEP sleep_n 0  51.6f $ 48 um wire, footer gate
CSEL0  sel0    0  33.2f $ 96 um wire, 8 column mux pairs
CSEL1  sel1    0  33.2f $ 96 um wire, 8 column mux pairs
CA0    a0      0  21.6f $ 48 um wire, predecoder inputs
CA1    a1      0  21.6f $ 48 um wire, predecoder inputs
CA2    a2      0  21.6f $ 48 um wire, predecoder inputs
CA3    a3      0  21.6f $ 48 um wire, predecoder inputs
CD0    d0      0  10f   $ 20 um wire, one write driver
CD1    d1      0  10f   $ 20 um wire, one write driver
CD2    d2      0  10f   $ 20 um wire, one write driver
CD3    d3      0  10f   $ 20 um wire, one write driver
CD4    d4      0  10f   $ 20 um wire, one write driver
CD5    d5      0  10f   $ 20 um wire, one write driver
CD6    d6      0  10f   $ 20 um wire, one write driver
CD7    d7      0  10f   $ 20 um wire, one write driver

* transistor count of the sequencer
.meas tran devices param='sequencer_devices'

.control
set num_threads=1
save vdd clk read rblr pch_n wden wlen wlr sae sleep_n sel0 sel1 a0 a1 a2 a3 d0 d2 d5 d7 vdd#branch
tran 20p 38n

let supply = v(vdd)[0]
let half   = 0.5*supply
let low    = 0.1*supply

* phases in ns from the CLK edge; -1 marks a failed measurement
let failures = 0
foreach name w_pch_rise w_wden_rise w_wlen_rise w_wlr_rise w_wlen_fall w_wlr_fall w_wden_fall w_pch_fall r_pch_rise r_read_rise r_wlen_rise r_wlr_rise r_rblr_fall r_sae_rise r_wlen_fall r_wlr_fall r_pch_fall r_read_fall r_sae_fall
  let $name = -1
end

meas tran w_pch_rise  trig v(clk) val=$&half rise=1 targ v(pch_n) val=$&half rise=1
meas tran w_wden_rise trig v(clk) val=$&half rise=1 targ v(wden)  val=$&half rise=1
meas tran w_wlen_rise trig v(clk) val=$&half rise=1 targ v(wlen)  val=$&half rise=1
meas tran w_wlr_rise  trig v(clk) val=$&half rise=1 targ v(wlr)   val=$&half rise=1
meas tran w_wlen_fall trig v(clk) val=$&half rise=1 targ v(wlen)  val=$&half fall=1
meas tran w_wlr_fall  trig v(clk) val=$&half rise=1 targ v(wlr)   val=$&half fall=1
meas tran w_wden_fall trig v(clk) val=$&half rise=1 targ v(wden)  val=$&half fall=1
meas tran w_pch_fall  trig v(clk) val=$&half rise=1 targ v(pch_n) val=$&half fall=1
meas tran r_pch_rise  trig v(clk) val=$&half rise=2 targ v(pch_n) val=$&half rise=2
meas tran r_wlen_rise trig v(clk) val=$&half rise=2 targ v(wlen)  val=$&half rise=2
meas tran r_read_rise trig v(clk) val=$&half rise=2 targ v(read)  val=$&half rise=1
meas tran r_wlr_rise  trig v(clk) val=$&half rise=2 targ v(wlr)   val=$&half rise=2
meas tran r_rblr_fall trig v(clk) val=$&half rise=2 targ v(rblr)  val=$&half fall=1
meas tran r_sae_rise  trig v(clk) val=$&half rise=2 targ v(sae)   val=$&half rise=1
meas tran r_wlen_fall trig v(clk) val=$&half rise=2 targ v(wlen)  val=$&half fall=2
meas tran r_wlr_fall  trig v(clk) val=$&half rise=2 targ v(wlr)   val=$&half fall=2
meas tran r_pch_fall  trig v(clk) val=$&half rise=2 targ v(pch_n) val=$&half fall=2
meas tran r_read_fall trig v(clk) val=$&half rise=2 targ v(read)  val=$&half fall=1
meas tran r_sae_fall  trig v(clk) val=$&half rise=2 targ v(sae)   val=$&half fall=1

foreach name w_pch_rise w_wden_rise w_wlen_rise w_wlr_rise w_wlen_fall w_wlr_fall w_wden_fall w_pch_fall r_pch_rise r_read_rise r_wlen_rise r_wlr_rise r_rblr_fall r_sae_rise r_wlen_fall r_wlr_fall r_pch_fall r_read_fall r_sae_fall
  if $name < 0
    let failures = failures + 1
    echo "failed: $name"
  else
    let $name = $name * 1e9
  end
end

* order of the phases
if (w_wden_rise <= w_pch_rise) | (w_wlen_rise <= w_wden_rise) | (w_wlen_fall <= w_wlr_rise) | (w_wlr_fall <= w_wlen_fall) | (w_wden_fall <= w_wlr_fall) | (w_pch_fall <= w_wden_fall)
  let failures = failures + 1
  echo "failed: write phase order"
end
if (r_read_rise <= r_pch_rise) | (r_wlr_rise <= r_read_rise) | (r_rblr_fall <= r_wlr_rise) | (r_sae_rise <= r_rblr_fall) | (r_read_fall <= r_pch_fall) | (r_wlen_rise <= r_pch_rise) | (r_sae_rise <= r_wlr_rise) | (r_wlen_fall <= r_sae_rise) | (r_wlr_fall <= r_wlen_fall) | (r_pch_fall <= r_wlr_fall) | (r_sae_fall <= r_sae_rise)
  let failures = failures + 1
  echo "failed: read phase order"
end

* windows
let develop_ns    = r_sae_rise - r_wlr_rise
let replica_fall_ns = r_rblr_fall - r_wlr_rise
let sense_gate_ns = r_sae_rise - r_rblr_fall
let write_ns      = w_wlen_fall - w_wlr_rise
let replica_ns    = r_wlr_rise - r_wlen_rise
let read_cycle_ns = r_pch_fall
let write_cycle_ns = w_pch_fall

* phases that must stay low: SAE, READ and RBLR's fall in the write, WDEN in the read,
* every phase with EN low, and no third wordline or precharge pulse
meas tran sae_in_write  max v(sae)   from=10n to=19n
meas tran read_in_write max v(read)  from=10n to=19n
meas tran rblr_in_write min v(rblr)  from=10n to=19n
meas tran read_en_low   max v(read)  from=30n to=38n
meas tran wden_in_read  max v(wden)  from=20n to=29n
meas tran pch_en_low    max v(pch_n) from=30n to=38n
meas tran wlen_en_low   max v(wlen)  from=30n to=38n
meas tran sae_en_low    max v(sae)   from=30n to=38n
meas tran wden_en_low   max v(wden)  from=30n to=38n
if (sae_in_write > low) | (read_in_write > low) | (rblr_in_write < supply - low) | (read_en_low > low) | (wden_in_read > low) | (pch_en_low > low) | (wlen_en_low > low) | (sae_en_low > low) | (wden_en_low > low)
  let failures = failures + 1
  echo "failed: a phase moved when it should not"
end

* registers: A = 0x6, SEL0 high, D still 0xA5 after the read
meas tran a1_read  find v(a1)   at=29n
meas tran a3_read  find v(a3)   at=29n
meas tran sel0_read find v(sel0) at=29n
meas tran d0_read  find v(d0)   at=29n
meas tran d2_read  find v(d2)   at=29n
meas tran d5_read  find v(d5)   at=29n
meas tran d7_read  find v(d7)   at=29n
if (a1_read < half) | (a3_read > half) | (sel0_read < half) | (d0_read < half) | (d2_read < half) | (d5_read < half) | (d7_read < half)
  let failures = failures + 1
  echo "failed: registers"
end

* energy from VDD, loads included, per cycle
meas tran write_charge integ vdd#branch from=9.9n  to=16.9n
meas tran input_charge integ vdd#branch from=16.9n to=19.9n
meas tran read_charge  integ vdd#branch from=19.9n to=26.9n
meas tran idle_charge  integ vdd#branch from=29.9n to=36.9n
let write_energy_pj = -write_charge * supply * 1e12
let input_energy_pj = -input_charge * supply * 1e12
let read_energy_pj  = -read_charge  * supply * 1e12
let idle_energy_pj  = -idle_charge  * supply * 1e12

echo
print w_pch_rise w_wden_rise w_wlen_rise w_wlr_rise w_wlen_fall w_wlr_fall w_wden_fall w_pch_fall
print r_pch_rise r_read_rise r_wlen_rise r_wlr_rise r_rblr_fall r_sae_rise r_wlen_fall r_wlr_fall r_pch_fall r_read_fall r_sae_fall
print replica_ns develop_ns replica_fall_ns sense_gate_ns write_ns write_cycle_ns read_cycle_ns
print write_energy_pj read_energy_pj idle_energy_pj input_energy_pj
print failures
.endc

.end
