# Simgard

Simgard is a 256-bit soft-error-hardened SRAM macro for IHP SG13G2, made for a radiation-tolerant microcontroller. It holds a 16 by 16 array of RHIRS-12T cells organised as 32 words of 8 bits, with a NAND-NOR row decoder and replica wordline, PMOS precharge, write drivers, a StrongARM sense amplifier behind a 2:1 column mux, a retention switch on the array's source, and a self-timed access sequencer on sg13g2_stdcell. The cell keeps its data after a 25 fC strike on any one of its four storage nodes (Q, QB, S0, S1) or on the Q-QB pair, awake and in retention.

## 1. Block diagram

```
            ADDR[4:1]        +-------------------------------+
 CLK ---+   +-------------+  |  cell array 16 x 16           |
 RST_N  |   | row decoder |==|  RHIRS-12T, WL[15:0]          |   VDDA
 EN  ---+-->| NAND-NOR +  |  |  BL/BLB[15:0]       VSSA      |
 SLEEP -+   | WL drivers  |  +---------------+-----+---------+
 WE  ---+   | replica WL  |-----+            | retention     |-- VSS
 ADDR --+   +-------------+     | WLR        | switch        |
 DIN  --+                       |            | (SLEEP_N)     |
        |        ^ WLEN         v            +---------------+
  +-----+------+ |   +--------------+ precharge and equalise |   VDDA
  | sequencer  |-+   |              +--------+---------------+
  | SV on      |<----+              | 2:1 column mux         |
  | sg13g2     | SAE, WDEN, PCH_N   +--------+---------------+
  | stdcell    |------------------->| write  | StrongARM SA  |
  +------------+ SLEEP_N            | drivers| + latch  x8   |--> DOUT[7:0]
                                    +--------+---------------+   VDD
```

## 2. Ports

The macro is synchronous to the rising edge of CLK. Its ports are listed below.

| Port | Direction | Description |
|---|---|---|
| CLK | input | Clock, 100 MHz; only the rising edge is used |
| RST_N | input | Asynchronous reset of the sequencer, active low |
| EN | input | Access enable, sampled on the rising edge |
| SLEEP | input | Retention: no access starts, wordlines stay low, the array source rises to its bias. It must fall at least one clock period before the next enabled edge |
| WE | input | 1 writes DIN, 0 reads |
| ADDR[4:0] | input | Word address; ADDR[4:1] selects the row, ADDR[0] the column of each pair |
| DIN[7:0] | input | Write data |
| DOUT[7:0] | output | Read data, held until the next read |
| VDD, VDDA, VSS | supply | Periphery supply, array supply, ground |

Bit b of a word lies in column 2b + ADDR[0] of row ADDR[4:1], so two neighbouring cells of a row always belong to different words.

## 3. Status and results

The whole macro runs as transistors: the array, the decoder, the column periphery, the retention switch with its VSSA clamp and the sequencer's kit cells, with estimated wire loads. The array is not drawn yet, so every figure below comes from schematic netlists. Each row of the specification that is not met or not built yet is listed with its reason in signoff/pending, which CI prints.

Since the last whole CI run the StrongARM input pair and latch NMOS are 4 um wide, the cell's access NMOS are 0.25 by 0.2 um, and the eight rppd bias resistors are replaced by a VSSA clamp referenced to VDDA. The rows that these changes move were run again with `signoff sim` at every corner of their rows on 2026-12-23, and the table below gives those figures. A clean-clone CI run of commit 7602ba9 was started on 2026-12-23 and had not ended when this section was written, so the function, unique and energy figures of these sources, and the strike figures at tt, ff_hot and sf_hot, are not recorded here. In that run the wake part read no wrong bit and found every cell node on its rail at all five corners, and the nine pattern parts that had ended by 66 minutes (fs_hot and sf_hot) read no wrong bit (checked from their waveforms with the bench's own read_errors and wrong_nodes).

| Row | Corner | Value | Limit | Bench, netlist |
|---|---|---|---|---|
| offset (project row) | worst at ff_hot | sigma 13.45 mV over 50 samples (tt 11.01, ss_cold 9.18, sf_hot 11.33, fs_hot 10.74) | 15 mV | offset, amplifier with its mux and latch |
| cellread (project row) | worst at ss_cold | sigma over mean 0.0367 over 50 samples (tt 0.0262, ff_hot 0.0207, sf_hot 0.0298, fs_hot 0.0271) | 0.05 | cellread, lone cell |
| read_snm | worst at fs_hot | 148 mV, least of 30 samples (tt 218, ss_cold 231, ff_hot 164, sf_hot 191) | at least 120 mV | snm, lone cell |
| retention_voltage (project row) | tt and ss_cold, VDDA 1.08 and 1.32 V | least 1046.7 mV (tt at 1.08 V) | at least 920 mV | retention, array and retention switch |
| retention_voltage_hot (project row) | ff_hot, sf_hot and fs_hot, VDDA 1.08 and 1.32 V | least 847.3 mV (fs_hot at 1.08 V; ff_hot 879.4 and 942.7, sf_hot 906.2 and 976.2) | at least 840 mV | retention, array and retention switch |
| cell_recovery_retention_mismatch (project row) | ss_cold | 2.19 ns, worst of 20 samples at 920 mV | 2.5 ns | cellstrikeret, lone cell under mismatch |
| cell_recovery_retention_mismatch_hot (project row) | sf_hot, fs_hot | 2.45 ns at fs_hot, worst of 20 samples at 840 mV (sf_hot 1.94) | 2.5 ns | cellstrikeret, lone cell under mismatch |
| clamp_phase_margin (project row) | every corner | least 91.9 degrees at ss_cold (tt 103.1, ff_hot 101.2, sf_hot 94.5, fs_hot 111.5) | at least 45 degrees | regloop, array and retention switch |
| clamp_startup (project row) | every corner | 101.1 us at fs_hot (tt 27.8, ss_cold 0, ff_hot 45.0, sf_hot 51.6) | 120 us | regstart, array and retention switch |
| hold_leakage | ff_hot | 2.894 nA per bit, VSSA 377.6 mV | 3.0 nA | hold, whole macro |
| cell_hold (project row) | ff_hot | 2.863 nA at the clamp's 0.943 V, unmet | 2.7 nA | cellhold, lone cell |
| read_access | ss_cold, sf_hot, fs_hot | 3.481 ns at ss_cold (sf_hot 2.565, fs_hot 2.643) | 4.0 ns | read, whole macro |
| sense_margin, commit | every corner | least 329.3 mV at ss_cold over 10 samples (tt 465.5, ff_hot 592.5, sf_hot 449.4, fs_hot 407.2), no failed write | at least 0 mV; 0 | sense, bit slice under mismatch (resistor bias) |
| cell_recovery (project row) | every corner | 2.195 ns at fs_hot (tt 1.769, ss_cold 1.888, ff_hot 1.596, sf_hot 1.761) | 2.5 ns | cellstrike, lone cell |
| seu_recovery, seu_qs0_stretch | fs_hot and ss_cold only | 2.294 ns at fs_hot (ss_cold 1.078); Q-S0 pair 1.227 ns at ss_cold (fs_hot 0.980) | 2.5 ns | strike, array with the retention switch and clamp |
| write_time, write_pulse | every corner | 0.199 ns at ss_cold; pulse ratio least 1.216 at sf_hot | 1.5 ns; at least 1 | write, whole macro |

The table below is from the CI run of 2026-12-23 on commit 75986c8, before these changes, for the rows not run again.

| Row | Corner | Value | Limit | Bench, netlist |
|---|---|---|---|---|
| function_tt | tt | 0 wrong of 808 read bits | 0 | function, whole macro |
| function | ss_cold, ff_hot, sf_hot, fs_hot | 0 wrong of 808 read bits at each | 0 | function, whole macro |
| energy | tt | 2.92 pJ per access (VDD and VDDA), unmet | 2.0 pJ | function, whole macro |
| read_access_stretch | ss_cold, sf_hot, fs_hot missed | as read_access | 2.5 ns (stretch) | read, whole macro |
| unique_tt (project row) | tt | 0 wrong of 384 read bits | 0 | unique, whole macro |

In that run the 808 read bits of the function bench were the 512 of the checkerboard and its inverse, the 256 read after waking from retention, and five reads of 8 bits that set DOUT before each part's pattern; the bench now reads 600 bits and checks the 1,024 cell nodes after the wake (section 5). The stretch rows are printed and gate nothing. The spacing, model, sequencer and flow rows have no bench yet. The figures below are printed beside the rows by the same runs and are not judged against a limit of the specification.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot | Bench |
|---|---|---|---|---|---|---|
| Energy per access from VDD, pJ | 2.07 | 1.59 | 2.83 | 1.70 | 1.71 | function |
| Energy per access from VDDA, pJ | 0.85 | 0.71 | 1.06 | 0.71 | 0.69 | function |
| Highest VSSA while reading and writing, mV | 17.0 | 12.1 | 22.8 | 15.1 | 16.5 | function |
| Least bitline differential at the amplifiers' enable, mV | 1222 | 1111 | 1290 | 1074 | 1090 | read |
| S0/S1 crossing after WL 50%, the later of the two writes, ns | 0.431 | 0.695 | 0.338 | 0.626 | 0.515 | write |
| Wordline pulse at 50%, the shorter of the two writes, ns | 1.21 | 1.97 | 0.87 | 1.50 | 1.53 | write |
| Smaller differential at the amplifier's inputs, least of 10 samples, mV | 650 | 478 | 808 | 635 | 582 | sense |
| VSSA at the settled retention state, mV | 13.9 | 1.1 | 420.4 | 203.9 | 213.8 | retention |
| Array leakage in retention with ideal bitlines, nA per bit | 0.057 | 0.004 | 2.649 | 0.855 | 1.132 | retention |
| Largest VSSA move after a strike in retention, mV | 6.0 | 5.8 | 4.4 | 4.1 | 4.0 | strike |

At ff_hot the hold bench also prints VSSA 419.2 mV at the end of the retention run, 12.0 nA per bit from VDDA awake, and 3.86 uA from VDD in retention against 4.03 uA awake: the periphery has no retention state of its own. The offset bench's history_mv, the shift of the amplifier's offset between the two values that its latch can hold, is at most 0.5 mV in any sample at every corner.

The highest VSSA at ff_hot is above the 20 mV that the plan budgets for the footer. A wider footer was tried and not kept, because its off current raised the hold leakage (design notes, section 5). The read bitline is fully discharged when the amplifiers fire, at every corner: the development delay is far longer than the read needs, which costs read access time and energy (design notes, section 6).

## 4. Set-up and use

The project needs the machine's EDA tools on PATH (xschem, ngspice, Yosys with read_slang, Icarus Verilog, GNU make, Python 3) and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). It is signed off by `signoff`, a sign-off command installed on the machine and not part of this project. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay in signoff/pending the run ends in SIGNOFF OPEN.

Build the macro and run the function bench at typical:

    make function

Run the tests, the same command that CI calls:

    make test

`make signoff` builds every view and runs the whole sign-off, which is what CI does after the tests.

## 5. Benches and simulation time

The function bench (benches/macro.py) writes and reads the checkerboard and its inverse at 100 MHz in eight independent parts of four words each. Each part starts from cell states that hold the opposite data, writes its words, and reads them back in an order that moves every bit of DOUT on every read. A ninth part starts in the settled retention state holding the checkerboard, wakes, reads words 31, 29 and 31, and at the end of the run checks all four nodes of every cell against the checkerboard, each within 10% of its rail. The parts run side by side, and no part is longer than 18.5 clock cycles, so each takes about ten CPU minutes. A bit counts as right only within 20% of its rail 9 ns after the read's clock edge, and errors counts wrong read bits and wrong cell nodes together. Energy is taken from VDD and VDDA over the 128 accesses of the eight pattern parts. The unique bench writes 32 different bytes, each word once, and reads each word once (64 accesses) in four parts of eight words, in an order where every read differs from the one before.

The function and unique parts of every corner share six machine-wide slots (lock files under build/part_slots), so that at most six whole-macro runs go side by side and the other benches keep the remaining cores: 45 parts side by side took at least 1.7 times the CPU time of one part alone (design notes, section 6). Every transient is solved with KLU (`[spice] options`). A part that stops with 'timestep too small' is run once more with a 20 ps largest step, and the bench prints how many did as stalled_parts (design notes, section 6).

The read bench reads the far-end words 29 and 31 (rows 14 and 15, whose bit 7 lies in column 15) in turn, after a first read that only sets DOUT, so every bit of DOUT rises and falls across a row change. The access time runs from CLK 50% to DOUT 50% at the macro's pins; a bit that never reaches its level counts as the whole 10 ns cycle. The bench also prints the least bitline differential at the 50% rise of the amplifiers' enable.

The write bench writes the far-end cell (row 15, column 15) from 0 to 1 and back. The write time runs from the 50% rise of its wordline to the Q/QB crossing; a write that never crosses, or that the cell does not keep to the end of the cycle, counts as the whole cycle. The bench prints the S0/S1 crossing and the wordline pulse, and the project's write_pulse row holds the pulse to at least twice the slower of the two crossings.

The hold bench first solves the operating point of the array and the retention switch holding the checkerboard, which is the settled retention state, then runs the whole macro idle with the clock stopped for 300 ns, once in retention and once awake. A bench source holds VSSA at its settled level through a switch for the first 10 ns, while the gate nodes inside the kit's MOS models charge from the initial conditions, and then lets it go; the bench fails if VSSA then moves by more than 10 mV, or if a current differs by more than 10% between the two halves of its window (100 to 300 ns).

The sense bench runs bit 7 as a slice of the macro: the sequencer, the whole decoder with its replica wordline, the whole column block, the retention switch, row 15 and the columns 14 and 15 in full (46 cells), and on the other bitlines the junction load of the 15 cells left out (0.4362 fF a cell, measured by `python3 benches/slice.py junction`). Under mismatch it writes cell 15,15 to 1, reads it against a column whose other cells hold 0, writes it to 0, and reads a 0 from column 14 against a column whose other cells hold 1. margin_mv is the smaller differential at the amplifier's inputs at its enable, times 1 - 3.5 x 0.0367, less 6 x 13.45 mV: the worst sigmas that the cellread and offset benches measure over their five corners, within the plan's 5% and 15 mV budgets. A wrong read prints -1000. write_failures counts the writes after which the cell does not hold the new value on all four nodes 2 ns after its wordline falls (row commit).

The offset bench holds the selected bitlines 65 mV below VDDA with a difference between them, and bisects that difference within one run (nine steps, 1 mV) until the StrongARM's decision flips, once with the latch holding 0 and once holding 1; offset_mv is their mean and history_mv half their difference. The cellread bench reads one cell into bitlines held at VDDA, with the wordline at VDD. The snm bench reads the lean cell from the netlist that sign-off built, feeds every gate that a storage node drives through a series source in the direction that flips the cell, and sweeps the source in a DC run for each stored state; snm_mv is the largest value that both states survive.

The strike bench runs the whole array with its 16 precharge leaves, 16 wordline drivers holding every wordline low, and the retention switch. Each case strikes a cell of its own, from the operating point found with `.nodeset` on every cell node: awake, the eleven strikes (the ten 25 fC cases and the 10 fC Q-S0 pair) share one transient, 4.5 ns apart; in retention each of the ten cases has its own transient from the settled retention state, because each strike lifts VSSA by a few millivolts that do not decay within a run. A node counts as recovered once it is back within 10% of its rails (VDDA and VSSA); a cell that flips reports the whole 4 ns window.

The lone-cell benches (cell_strike.sp, cell_strike_retention.sp, cell_hold.sp) and the retention bench (the array and the retention switch at their operating point) are described in the design notes, section 3.

The CPU times below are those of the ngspice processes as the macro bench prints them. The function and unique rows come from single parts run on 2026-12-23 on the sources of this section, with the sign-off header of their corner and the machine loaded by other simulations (pattern parts at sf_hot 569 and 584 s, at ss_cold 656 s, the wake part at tt 175 s, a unique part at tt 618 s); the other rows come from the CI run of 2026-12-22 and from one run of each new bench. They have not been remade from a whole CI run of these sources.

| Bench | Runs per CI | CPU time per run | CPU minutes per CI |
|---|---|---|---|
| function | 5 corners | eight pattern parts of 9.5 to 11 min and a wake part of about 3 min | about 430 |
| unique | tt | four parts of about 10 min | about 41 |
| read | 5 corners | 2.3 to 2.7 min | 13 |
| write | 5 corners | 1.5 to 1.7 min | 8 |
| hold | ff_hot | 1.8 min and the array's operating point | 2 |
| strike | 5 corners | 4.2 to 4.5 min | 22 |
| sense | 10 samples at 5 corners | 53 to 76 s | 53 |
| offset | 50 samples at 5 corners | 9 s (one tt sample) | about 38, from that sample |
| cellread | 50 samples at 5 corners | 0.3 s (tt) | about 1 |
| snm | 30 samples at 5 corners | 0.6 s | about 2 |
| cellstrike, cellhold, retention | 5, 1 and 10 | under 20 s | under 4 |
| cellstrikeret | 20 samples at 3 corners | 2.2 to 2.5 s | about 2.5 |
| regloop, regstart | 5 corners each | under 20 s; 76 to 98 s | about 9 |
| fault slatch_at_minimum_width | cellstrike at 5 corners | under 20 s | under 2 |

A whole CI run thus costs about 625 CPU minutes, against CI's 30-minute aim on 8 cores. Splitting the function parts saved no CPU time: KLU's saving is taken up by the lead-in cycle and the first read that every part needs, and the wake part's saving by the new benches. The measured CI wall time is printed at the end of every CI run. CI needs an 8-core machine with about 20 GB of memory, because the 45 function parts run side by side at about 400 MB each.

## 6. Continuous integration

`.ci/run` checks for its tools (installing patch from apt if it is missing), installs pytest, builds every view, runs the tests, runs `signoff run` on signoff/simgard.toml, prints signoff/pending and prints its own wall time. The clean-clone run of commit 75986c8 took 120 minutes on this 8-core machine with other simulations beside it, and 89 minutes on an idle machine, and ended in SIGNOFF OPEN. A clean-clone run of commit 7602ba9 with an empty HOME was started on 2026-12-23 on an otherwise idle machine; 57 minutes in, its 40 function pattern parts were still running side by side, so it is expected to take 80 to 90 minutes, above the 75 minutes that the plan allows. Its result is not recorded here.

`make crossings` runs the blocks' shortest benches at the crossings of the operating ranges (crossings/crossings.toml, about two CPU hours). CI does not run it; its results are in the design notes, section 7.
