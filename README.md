# Simgard

Simgard is a 256-bit soft-error-hardened SRAM macro for IHP SG13G2, made for a radiation-tolerant microcontroller. It holds a 16 by 16 array of RHIRS-12T cells organised as 32 words of 8 bits, with a NAND-NOR row decoder that drives two wordlines a row (one for each word of the row), a replica wordline and a replica bitline that time the sense amplifiers, PMOS precharge, write drivers, a StrongARM sense amplifier behind a 2:1 column mux, a retention switch on the array's source, and a self-timed access sequencer on sg13g2_stdcell. The cell keeps its data after a 25 fC strike on any one of its four storage nodes (Q, QB, S0, S1) or on the Q-QB pair, awake and in retention.

## 1. Block diagram

```
            ADDR[4:1]        +-------------------------------+
 CLK ---+   +-------------+  |  cell array 16 x 16           |
 RST_N  |   | row decoder |==|  RHIRS-12T, WL[31:0]          |   VDDA
 EN  ---+-->| NAND-NOR +  |  |  BL/BLB[15:0]       VSSA      |
 SLEEP -+   | WL drivers  |  +-----------+---+---+-----------+
 WE  ---+   | replica WL  |--WLR-------->|replica| retention |-- VSS
 ADDR --+   +-------------+              |column | switch    |
 DIN  --+        ^ WLEN                  +---+---+-----------+
        |        |            RBLR (replica bitline)  | SLEEP_N
  +-----+------+ |   +-----------------------+--------+-------+
  | sequencer  |-+   |   precharge and equalise               |   VDDA
  | SV on      |<----+   2:1 column mux                       |
  | sg13g2     | SAE, WDEN, PCH_N  write drivers | StrongARM   |
  | stdcell    |------------------>              | + latch  x8 |--> DOUT[7:0]
  +------------+                   +-------------+-------------+   VDD
```

## 2. Ports

The macro is synchronous to the rising edge of CLK. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| CLK | input | Clock, 100 MHz; only the rising edge is used |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| EN | input | Access enable, sampled on the rising edge |
| SLEEP | input | Retention: no access starts, wordlines stay low, the array source rises to its bias. It has the same set-up and hold to the rising edge of CLK as EN, may rise only after the access of an enabled edge has ended (one clock period after that edge), and must fall at least one clock period before the next enabled edge |
| WE | input | 1 writes DIN, 0 reads |
| ADDR[4:0] | input | Word address; ADDR[4:1] selects the row, ADDR[0] the column of each pair |
| DIN[7:0] | input | Write data |
| DOUT[7:0] | output | Read data, held until the next read |
| VDD, VDDA, VSS | supply | Periphery supply, array supply, ground. VDD and VDDA are at the same voltage, within 1.08 to 1.32 V, awake and in retention: two pins, one rail. The wordlines swing to VDD and the cells run on VDDA, so VDD above VDDA strengthens the access devices against the cells and lowers the read static noise margin; no bench of the project runs them apart, so no figure holds for that use. At power-up VDDA may reach the supply after VDD, as the late-VDDA bench runs it (1 us late) |

Bit b of a word lies in column 2b + ADDR[0] of row ADDR[4:1], so two neighbouring cells of a row always belong to different words.

## 3. Status and results

The whole macro runs as transistors: the array, the decoder, the column periphery, the retention switch with its VSSA clamp and the sequencer's kit cells, with estimated wire loads. The array is not drawn yet, so every figure below comes from schematic netlists. Each row of the specification that is not met or not built yet is listed with its reason in signoff/pending, which CI prints.

The figures below come from the clean-clone CI run of commit 48ec2fb on 2026-12-25 (schematic, 108 minutes on 8 cores). That run exited 0 and ended in SIGNOFF OPEN: 30 of the 40 specification items passed, and the ten others are the rows on the pending list. It is the first whole run with the slice deck's `.option rshunt=1e12` (design notes, section 9.7): all ten commit_ss_hot samples (the bit slice at ss MOS, 1.08 V, 125 C) ran to the end with no failed write, where in the run of commit 9e98861 sample 10 stopped with 'timestep too small'. The offset, cellread, snm and mismatch rows give their worst sample.

Every figure is taken with VDD and VDDA equal, at the corner's supply (sign-off's corner table holds VDDA at VDD). Two kinds of run differ only where VDD is absent or not yet up: the retention, regloop, regstart and regstep benches run the array and the retention switch, which have no VDD pin, on VDDA alone, and the late-VDDA bench holds VDDA at 0 V for its first microsecond.

| Row | Corner | Value | Limit | Bench, netlist |
|---|---|---|---|---|
| offset (project row) | worst at ff_hot | sigma 13.51 mV over 50 samples (tt 11.09, ss_cold 9.32, sf_hot 11.44, fs_hot 10.98) | 15 mV | offset, amplifier with its mux |
| cellread (project row) | worst at ss_cold | sigma over mean 0.0367 over 50 samples (tt 0.0262, ff_hot 0.0207, sf_hot 0.0298, fs_hot 0.0271) | 0.05 | cellread, lone cell |
| read_snm | worst at fs_hot | 148 mV, least of 30 samples (tt 218, ss_cold 231, ff_hot 164, sf_hot 191) | at least 120 mV | snm, lone cell |
| retention_voltage (project row) | tt and ss_cold, VDDA 1.08 and 1.32 V | least 1046.6 mV (tt at 1.08 V; tt 1264.7 at 1.32 V, ss_cold 1075.2 and 1306.8) | at least 920 mV | retention, array and retention switch |
| retention_voltage_hot (project row) | ff_hot, sf_hot and fs_hot, VDDA 1.08 and 1.32 V | least 861.4 mV (fs_hot at 1.08 V; ff_hot 861.6 and 917.3, sf_hot 889.3 and 954.4, fs_hot 988.2 at 1.32 V) | at least 840 mV | retention, array and retention switch |
| retention_voltage_mismatch_hot (project row) | ff_hot, sf_hot and fs_hot, VDDA 1.08 V, 20 samples | least 847.4 mV at ff_hot (ff_hot 847.4 to 867.7, sf_hot 875.8 to 895.0, fs_hot 849.1 to 864.0) | at least 840 mV | retention under mismatch |
| startup_retention_voltage, startup_retention_voltage_hot (project rows) | every corner | least 1076.0 mV at ss_cold (tt 1158.1); hot least 861.4 mV at fs_hot (ff_hot 917.3, sf_hot 888.6) | at least 920 mV; 840 mV hot | regstart, from a 1 us VDDA ramp |
| step_retention_voltage, step_retention_voltage_hot, step_ringing (project rows) | every corner | least 1065.5 mV at tt (ss_cold 1075.2); hot least 855.7 mV at fs_hot (ff_hot 871.3, sf_hot 867.4); ringing at most 0.26 mV (ff_hot) | at least 920 mV; 840 mV hot; at most 10 mV | regstep, VDDA 100 mV in 1 ns both ways |
| clamp_phase_margin | every corner, worse of 1.08 and 1.32 V | least 147.8 degrees at sf_hot (tt 157.6, ss_cold 151.2, ff_hot 151.1, fs_hot 158.7) | at least 45 degrees | regloop, array and retention switch |
| clamp_startup | every corner | 42.6 us at tt (ss_cold 42.6, ff_hot 12.8, sf_hot 18.0, fs_hot 20.4) | 120 us | regstart, from a 1 us VDDA ramp |
| cell_recovery_retention_mismatch (project row) | ss_cold | 2.19 ns, worst of 20 samples at 920 mV | 2.5 ns | cellstrikeret, lone cell under mismatch |
| cell_recovery_retention_mismatch_hot (project row) | sf_hot, fs_hot | 2.45 ns at fs_hot, worst of 20 samples at 840 mV | 2.5 ns | cellstrikeret, lone cell under mismatch |
| hold_leakage | ff_hot | 2.736 nA per bit, the VDDA current in retention (SLEEP high) over 256 bits; VSSA 403.6 mV | 3.0 nA | hold, whole macro |
| cell_hold (project row) | ff_hot | 2.736 nA at the clamp's 0.917 V, unmet | 2.7 nA | cellhold, lone cell |
| read_access | every corner | 3.222 ns at ss_cold (tt 1.938, ff_hot 1.390, sf_hot 2.392, fs_hot 2.479) | 4.0 ns | read, whole macro |
| sense_margin, commit | every corner | least 229.9 mV at ss_cold over 10 samples (tt 303.3, ff_hot 329.5, sf_hot 250.8, fs_hot 269.5), no failed write | at least 0 mV; 0 | sense, bit slice under mismatch |
| commit_ss_hot (project row) | ss MOS, 1.08 V, 125 C, 10 samples | no failed write in 10 samples; least sense margin 246.4 mV | 0 | sense, bit slice under mismatch |
| cell_recovery (project row) | every corner | 2.195 ns at fs_hot (tt 1.769, ss_cold 1.888, ff_hot 1.596, sf_hot 1.761) | 2.5 ns | cellstrike, lone cell |
| seu_recovery, seu_qs0_stretch | every corner | 2.208 ns at fs_hot (tt 0.963, ss_cold 1.078, ff_hot 1.430, sf_hot 1.664); Q-S0 pair 1.227 ns at ss_cold | 2.5 ns | strike, array with the retention switch and clamp |
| write_time, write_pulse | every corner | 0.174 ns at ss_cold; pulse ratio least 1.529 at sf_hot | 1.5 ns; at least 1 | write, whole macro |
| function_tt | tt | 0 wrong of 536 read bits and 0 of 1,024 cell nodes | 0 | function, whole macro |
| function | every corner | 0 wrong at each | 0 | function, whole macro |
| energy | tt | 3.456 pJ per access (VDD and VDDA), unmet | 2.0 pJ | function, whole macro |
| read_access_stretch | ss_cold missed | as read_access | 2.5 ns (stretch) | read, whole macro |
| unique_tt (project row) | tt | 0 wrong of 256 read bits | 0 | unique, whole macro |
| replica_strike (project row) | every corner | SAE at most 0.0024 x VDD at sf_hot (tt 0.0020, ss_cold 0.0018, ff_hot 0.0022, fs_hot 0.0019) in a write with 30 fC on RBLR | at most 0.5 x VDD | replica, replica column beside a real bitline pair |
| late_vdda_hangs, late_vdda_reads (project rows) | tt, ss_cold | 0 hung accesses of 43, 0 wrong bits at each | 0; 0 | late_vdda, bit slice with VDDA 1 us after VDD |

The stretch rows are printed and gate nothing. The spacing, model, sequencer and flow rows have no bench yet. The figures below are printed beside the rows by the same run and are not judged against a limit of the specification.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot | Bench |
|---|---|---|---|---|---|---|
| Energy per access from VDD, pJ | 2.77 | 2.13 | 3.75 | 2.28 | 2.29 | function |
| Energy per access from VDDA, pJ | 0.69 | 0.57 | 0.87 | 0.56 | 0.57 | function |
| Highest VSSA while reading and writing, mV | 9.2 | 6.8 | 11.9 | 8.0 | 8.8 | function |
| Least bitline differential at the amplifiers' enable, mV | 663 | 622 | 635 | 502 | 614 | read |
| Wordline fall after the amplifiers' enable, latest, ns | 0.240 | 0.371 | 0.181 | 0.305 | 0.302 | read |
| Read bitline swing, largest, mV | 1072 | 993 | 1075 | 857 | 964 | read |
| CLK to wordline, wordline to enable, enable to DOUT, ns | 1.435, 0.307, 0.198 | 2.324, 0.496, 0.404 | 1.035, 0.226, 0.130 | 1.764, 0.387, 0.248 | 1.844, 0.394, 0.244 | read |
| Least level of the bitline held high in a write, mV | 1046 | 970 | 1146 | 969 | 928 | write |
| S0/S1 crossing after WL 50%, the later of the two writes, ns | 0.389 | 0.613 | 0.320 | 0.576 | 0.484 | write |
| Wordline pulse at 50%, the shorter of the two writes, ns | 1.41 | 2.31 | 1.02 | 1.76 | 1.80 | write |
| Smaller differential at the amplifier's inputs, least of 10 samples, mV | 441 | 360 | 471 | 381 | 402 | sense |
| VSSA at the settled retention state, VDDA 1.08 V, mV | 33.4 | 4.8 | 218.4 | 190.7 | 218.6 | retention |
| VSSA at the settled retention state, VDDA 1.32 V, mV | 55.3 | 13.2 | 402.7 | 365.6 | 331.8 | retention |
| Array and switch current in retention with ideal bitlines, VDDA 1.32 V, nA per bit | 0.071 | 0.011 | 2.822 | 0.859 | 0.946 | retention |
| Largest VSSA move after a strike in retention, mV | 3.2 | 3.1 | 2.3 | 2.3 | 2.2 | strike |

At ff_hot the hold bench also prints VSSA 403.6 mV at the end of the retention run, 20.2 nA per bit from VDDA awake, and 3.92 uA from VDD in retention against 3.94 uA awake: the periphery has no retention state of its own. The offset bench's history_mv, the shift of the amplifier's offset between the two values that its latch can hold, is at most 0.5 mV in any sample at every corner.

clamp_phase_margin is met by construction while the VSSA clamp is a source follower: the loop has no gain stage, so its phase at unity loop gain cannot approach 180 degrees. The loop bench still measures it, and stops with an error where the loop gain never crosses unity instead of printing a margin. The follower stays because an error amplifier fast enough at ff_hot needs about 70 nA, against about 25 nA that the hold row leaves (design notes, section 3.3); regstep's ringing row checks the clamp's damping.

The highest VSSA at ff_hot is above the 20 mV that the plan budgets for the footer. A wider footer was tried and not kept, because its off current raised the hold leakage (design notes, section 5). SAE is timed by the replica column: eight replica read cells on the replica row's own wordline discharge RBLR, and a kit AOI21 gated by READ fires SAE. The bitline differential at the amplifiers' enable is 502 to 663 mV over the five corners, above the 150 to 300 mV that the plan aims at, because the threshold gate and the column's two-stage SAE driver take about 240 ps at tt while the read bitlines fall at 1.4 to 3.1 V/ns; the read wordline falls 0.18 to 0.37 ns after the enable, so the read bitlines still swing by 0.86 to 1.07 V (design notes, section 9.3). The retention switch's four 1.6 pF MIM capacitors from VSSA to VDDA, which carry fast supply steps, take about 4,100 um2 beside the array (design notes, section 3.3).

## 4. Set-up and use

The project needs the machine's EDA tools on PATH (xschem, ngspice, Yosys with read_slang, Icarus Verilog, GNU make, Python 3) and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). It is signed off by `signoff`, a sign-off command installed on the machine and not part of this project. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay in signoff/pending the run ends in SIGNOFF OPEN.

Build the macro and run the function bench at typical:

    make function

It exits non-zero while a row that it judges is missed: at typical the energy row (listed in signoff/pending) is missed, so `make function` fails until that row is met, and its last lines give every figure.

Run the tests, the same command that CI calls (it first builds the netlists that the tests read, as `make all` does, and installs pytest with pip if the machine lacks it):

    make test

`make signoff` builds every view and runs the whole sign-off, which is what CI does after the tests.

## 5. Benches and simulation time

The function bench (benches/macro.py) writes and reads the checkerboard and its inverse at 100 MHz in eight independent parts of four words each. Each part starts from cell states that hold the opposite data and from output latches that hold the complement of its first read (initial conditions), writes its words, and reads them back in an order that moves every bit of DOUT on every read; the bench prints dout_start_wrong, the bits of DOUT that are off their start value 0.5 ns before a part's first access. A ninth part starts in the settled retention state holding the checkerboard, wakes, reads words 31, 29 and 31 (the first read only sets DOUT), and at the end of the run checks all four nodes of every cell against the checkerboard, each within 10% of its rail. The parts run side by side, and no part is longer than 18 clock cycles (a reset cycle, 16 accesses and nothing after the last access's cycle), so each pattern part takes 6 to 8.5 CPU minutes on the CI machine (clean-clone CI of commit bb37128). A bit counts as right only within 20% of its rail 9 ns after the read's clock edge, and errors counts wrong read bits and wrong cell nodes together. Energy is taken from VDD and VDDA over the 128 accesses of the eight pattern parts, each access's whole cycle. The unique bench writes 32 different bytes, each word once, and reads each word once (64 accesses) in four parts of eight words, in an order where every read differs from the one before.

Every whole-macro bench drives its inputs through kit buffers (sg13g2_buf_1) from the bench supply and loads each DOUT pin with a kit register's D input and 10 fF: the input NAND of sg13g2_dfrbpq_1, its four devices copied from the kit netlist when the deck is written, because the rest of the register sits idle with its clock held. The function and unique parts of every corner share machine-wide slots, one a core (lock files under build/part_slots), so that no more whole-macro runs go side by side than there are cores: 45 parts side by side took at least 1.7 times the CPU time of one part alone (design notes, section 6). Every transient is solved with KLU (`[spice] options`). A part that stops with 'timestep too small' is run once more with a 20 ps largest step, and the bench prints how many did as stalled_parts. Sign-off voids a run whose output holds ngspice's stall message, so a stalled part still fails the function row at its corner (design notes, section 6.1).

The read bench reads the far-end words 29 and 31 (rows 14 and 15, whose bit 7 lies in column 15) in turn, after a first read that only sets DOUT, so every bit of DOUT rises and falls across a row change. The access time runs from CLK 50% to DOUT 50% at the macro's pins; a bit that never reaches its level counts as the whole 10 ns cycle. The bench also prints the least and largest bitline differential at the 50% rise of the amplifiers' enable, and for each read the three parts of the access (CLK to the word's own wordline at 50%, the wordline to the amplifiers' enable, the enable to the last DOUT), the wordline's fall after the enable and the bitline swing, the deepest fall of any of the word's bitlines below VDDA in the cycle; the latest of each part and the largest swing are printed as figures.

The write bench writes the far-end cell (row 15, column 15) from 0 to 1 and back. The write time runs from the 50% rise of its wordline to the Q/QB crossing; a write that never crosses, or that the cell does not keep to the end of the cycle, counts as the whole cycle. The bench prints the S0/S1 crossing and the wordline pulse, and the project's write_pulse row holds the pulse to at least twice the slower of the two crossings.

The hold bench first solves the operating point of the array and the retention switch holding the checkerboard, which is the settled retention state, then runs the whole macro idle with the clock stopped for 300 ns, once in retention and once awake. A bench source holds VSSA at its settled level through a switch for the first 10 ns, while the gate nodes inside the kit's MOS models charge from the initial conditions, and then lets it go; the bench fails if VSSA then moves by more than 10 mV, or if a current differs by more than 10% between the two halves of its window (100 to 300 ns).

The sense bench runs bit 7 as a slice of the macro: the sequencer, the whole decoder with its replica wordline, the replica column, the whole column block, the retention switch, row 15 and the columns 14 and 15 in full (46 cells), and on the other bitlines the junction load of the 15 cells left out (0.4362 fF a cell, measured by `python3 benches/slice.py junction`). Under mismatch it writes cell 15,15 to 1, reads it against a column whose other cells hold 0, writes it to 0, and reads a 0 from column 14 against a column whose other cells hold 1. margin_mv is the smaller differential at the amplifier's inputs at its enable, times 1 - 3.5 x 0.0367, less 6 x 13.51 mV: the worst sigmas that the cellread and offset benches measure over their five corners, within the plan's 5% and 15 mV budgets. A wrong read prints -1000. The slice is solved with a current tolerance of 0.1 pA instead of the default 1 pA, because one mismatch sample at ss_cold stopped with 'timestep too small' at the default (design notes, section 6). write_failures counts the writes after which the cell does not hold the new value on all four nodes 2 ns after its wordline falls (row commit).

The offset bench holds the selected bitlines 65 mV below VDDA with a difference between them, and bisects that difference within one run (nine steps, 1 mV) until the StrongARM's decision flips, once with the latch holding 0 and once holding 1; offset_mv is their mean and history_mv half their difference. The cellread bench reads one cell into bitlines held at VDDA, with the wordline at VDD. The snm bench reads the lean cell from the netlist that sign-off built, feeds every gate that a storage node drives through a series source in the direction that flips the cell, and sweeps the source in a DC run for each stored state; snm_mv is the largest value that both states survive.

The strike bench runs the whole array with its 16 precharge leaves, 32 wordline drivers holding every wordline low, and the retention switch. Each case strikes a cell of its own, from the operating point found with `.nodeset` on every cell node: awake, the eleven strikes (the ten 25 fC cases and the 10 fC Q-S0 pair) share one transient, 4.5 ns apart; in retention each of the ten cases has its own transient from the settled retention state, because each strike lifts VSSA by a few millivolts that do not decay within a run. A node counts as recovered once it is back within 10% of its rails (VDDA and VSSA); a cell that flips reports the whole 4 ns window.

The blocks bench runs the function bench's part of words 28 to 31 at tt with a supply of its own for each block, and prints each block's energy per access from VDD and VDDA. It splits the sequencer's and the column's VDD further by group (benches/metering.py): every stage of a cell on VDD, its MOS joined through their channels, gets a supply pin of its own and counts with the group of the net that it drives, and a stage on a net that no group names, or a group total more than 1% off its block's supply, stops the bench. The replica bench (benches/replica.sp) runs the replica column beside one real bitline pair through a read and a write, with the decoder's real-row and replica-row drivers, the kit AOI21 threshold gate, the SAE_ROW buffer and the column's SAE driver, and prints the replica bitline's delay from the replica wordline, the real bitline's drop at the threshold, the threshold gate's and the SAE path's delays, the differential at SAE, the wordline fall after SAE and the replica's energy; a 30 fC strike on RBLR during the write gives sae_write_ratio, the highest SAE over VDD in the write (row replica_strike). The decoder bench (benches/decoder.sp, written by scripts/gen_decoder_bench.py) drives the decoder with the macro's WLR load and the replica read cells' gates on RWL, pulses SAE in its reads, and prints the far wordline's delay, the replica wordline's lag behind it, the wordline fall after SAE and after WLEN, wrong wordlines and energy.

The late-VDDA bench (benches/late_vdda.py) runs the bit slice with VDD up from the start and VDDA at 0 V for 1 us, then rising in 100 ns, under a running clock: one access in four cycles while VDDA is at 0 V and every cycle from its edge on, writes and reads of words 30 and 31. 20 ns after VDDA has settled it writes word 30 to 0x00 and word 31 to 0xFF and then 0x00, reading each back. hung_accesses counts the accesses after which PCH_N, READ, WLEN, WDEN or SAE is still high 0.5 ns before the next edge (rows late_vdda_hangs and late_vdda_reads at tt and ss_cold, with late_read_errors, the wrong DOUT bits of the checked reads). With the landed NAND2 threshold gate (the sequencer of commit 4a384df) the bench of commit 62ce4f3, which accessed in every cycle, counted all 116 accesses hung at tt.

The lone-cell benches (cell_strike.sp, cell_strike_retention.sp, cell_hold.sp) and the retention bench (the array and the retention switch at their operating point) are described in the design notes, section 3.

The three benches of the retention bias (benches/regulator.py) run the array and the retention switch. The loop bench breaks VSSA between the array and the switch with a bench source and gives the phase margin at unity loop gain, at 1.08 V, 1.32 V and the corner's own supply, the worst of them as phase_margin_deg. The start-up bench ramps VDDA, SLEEP_N and the bitlines from 0 V in 1 us with every node from zero, raises SLEEP 5 us after the ramp starts, and gives the time from SLEEP to VSSA within 10 mV of its settled level and the least VDDA - VSSA after SLEEP. The step bench starts in the settled retention state, moves VDDA and the bitlines by 100 mV in 1 ns and back 200 us later, and gives the least VDDA - VSSA, the settling time of each edge and the ringing, the swing of VSSA back through its new level after its largest excursion. The write bench also prints the least level of the bitline that a write holds high while the wordline is up.

The CPU times below come from three clean-clone CI runs on 8 cores with every bench side by side: commit 4dbb1c0 on 2026-12-24 (before, 80 minutes 39 seconds), commit 9e98861 on 2026-12-25 (after, 72 minutes), and commit 48ec2fb later that day on a machine with 8 cores at 2.0 GHz (108 minutes). Between the last two, only the slice deck (sense and late_vdda) gained its shunt option; the function, unique, strike, read and write benches ran the same decks and took 1.42 to 1.53 times the CPU on the later machine, so that part of the longer run is the machine's. For the function, unique, read, write, hold, sense, snm, strike, regstart, regstep and late_vdda benches they are the ngspice CPU times that each bench prints; the deck benches (offset, cellread, the lone-cell benches, retention, regloop, replica) print none, and the before column gives their summed wall time, which overstates their CPU time. The clean-clone CI of commit 4a384df took 77 minutes, 607 CPU minutes, 370 of them in the function bench.

| Bench | Runs per CI | CPU minutes per CI, 4dbb1c0 | CPU minutes per CI, 9e98861 | CPU minutes per CI, 48ec2fb |
|---|---|---|---|---|
| function | 5 corners, eight pattern parts and a wake part each | 395 | 329 (61.8 to 70.7 a corner) | 480 (90.0 to 105.8 a corner) |
| unique | tt, four parts | 37 | 33 | 46.9 |
| sense | 10 samples at 5 corners and 10 at ss MOS, 1.08 V, 125 C | 74 | 64 | 97.3 |
| late_vdda | tt and ss_cold | (new) | 27 | 40.6 |
| offset | 50 samples at 5 corners | at most 63 | not printed | not printed |
| strike | 5 corners | 23 | 25 | 36.4 |
| retention | 70 runs | at most 18 | not printed | not printed |
| read | 5 corners | 15 | 10 | 15.3 |
| write | 5 corners | 9 | 7 | 10.3 |
| regstart, regstep, regloop | 5 corners each | about 15 | regstart 8; regstep and regloop not printed | regstart 10.2, regstep 6.1; regloop not printed |
| cellstrikeret, cellread, snm, hold, cellstrike, cellhold, replica | 60, 250, 150, 1, 5, 1 and 5 | about 9 | snm 2, hold 1; the rest not printed | snm 2.2, hold 2.1; the rest not printed |

The function bench's pattern parts took less CPU because each DOUT load is now the kit register's input NAND (224 MOS fewer of 5,138) and because of the machine; side by side on one machine the load change alone saved 2.8% (design notes, section 9.5). No solver setting held every DOUT crossing to 0.1 ps at tt and ss_cold, so none was kept. CI needs an 8-core machine with about 20 GB of memory, because up to eight whole-macro parts run side by side at about 400 MB each.

## 6. Continuous integration

`.ci/run` checks for its tools (installing patch from apt if it is missing), installs pytest, builds every view, runs the tests, runs `signoff run` on signoff/simgard.toml, prints signoff/pending and prints its own wall time. The clean-clone run of commit 48ec2fb on 2026-12-25, with an empty HOME on an 8-core machine at 2.0 GHz, took 108 minutes (as printed; 6,489 s in `signoff run`) and exited 0 with SIGNOFF OPEN: 30 of the 40 specification items passed, and the ten others are the rows on the pending list. That is within CI's 120-minute limit and well above the specification's 30-minute aim. The same benches took 72 minutes in the run of commit 9e98861, on a machine where they used about two thirds of this run's CPU (section 5), which ended in SIGNOFF FAIL because one slice sample of commit_ss_hot stopped with 'timestep too small'; the slice's shunt option mended that (section 3). The run before it, of commit 727f206, took 65 minutes and failed on two stalled runs at sf_hot that the sense and write flags as kit latches caused (design notes, section 9.7). The commits after 48ec2fb change the README and design notes, and make `make test` build the netlists first (on a fresh clone it failed the metering test, which reads the sequencer netlist, before the test that builds it had run); the tests pass on a fresh clone with that change, and no whole CI has run on them.

`make crossings` runs the blocks' shortest benches at the crossings of the operating ranges (crossings/crossings.toml, about two CPU hours). CI does not run it; its results are in the design notes, section 7.
