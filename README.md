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

The whole macro runs as transistors: the array, the decoder, the column periphery, the retention switch and the sequencer's kit cells, with estimated wire loads. The array is not drawn yet, so every figure below comes from schematic netlists. Each row of the specification that is not met or not built yet is listed with its reason in signoff/pending, which CI prints. The table gives the figures measured so far, each with the bench that made it.

| Row | Corner | Value | Limit of the specification | Bench, netlist |
|---|---|---|---|---|
| function_tt | tt | 0 wrong of 808 read bits | 0 | function, schematic of the whole macro |
| function | ss_cold, ff_hot, sf_hot, fs_hot | 0 wrong of 808 read bits at each | 0 | function, schematic of the whole macro |
| energy | tt | 2.89 pJ per access (VDD and VDDA), unmet | 2.0 pJ | function, schematic with wire loads |
| unique_tt (project row) | tt | 0 wrong of 384 read bits | 0 | unique, schematic of the whole macro |
| cell_recovery (project row) | worst at fs_hot | 2.19 ns (tt 1.76, ss_cold 1.88, ff_hot 1.59, sf_hot 1.75) | 2.5 ns | cellstrike, schematic of the lone cell |
| seu_qs0_stretch, lone cell | worst at ss_cold | 1.16 ns, 10 fC Q-S0 pair, awake | 2.5 ns (stretch) | cellstrike, schematic of the lone cell |
| cell_hold (project row) | ff_hot | 2.65 nA per bit in retention | 2.7 nA (cell share of 3 nA) | cellhold, schematic of the lone cell |
| retention_voltage (project row) | worst at fs_hot | 866 mV (tt 1186, ss_cold 1079, ff_hot 900, sf_hot 876) | at least 830 mV | retention, schematic of the array and retention switch |

The 808 read bits of the function bench are the 512 of the checkerboard and its inverse, the 256 read after waking from retention, and five reads of 8 bits that set DOUT before each part's pattern. The read access, write time, sense margin, noise margin, hold leakage and array strike rows have no bench yet. The figures below are printed beside the rows by the same runs and are not judged against a limit of the specification.

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot | Bench |
|---|---|---|---|---|---|---|
| Energy per access from VDD, pJ | 2.05 | 1.57 | 2.81 | 1.69 | 1.71 | function |
| Energy per access from VDDA, pJ | 0.83 | 0.69 | 1.03 | 0.69 | 0.67 | function |
| VSSA at the settled retention state, mV | 13.9 | 1.1 | 420.4 | 203.9 | 213.8 | retention |
| Array leakage in retention with ideal bitlines, nA per bit | 0.057 | 0.004 | 2.649 | 0.855 | 1.132 | retention |
| Highest VSSA while reading and writing, mV | 16.9 | 12.1 | 22.6 | 15.0 | 16.4 | function |

The highest VSSA at ff_hot is above the 20 mV that the plan budgets for the footer. A wider footer was tried and not kept, because its off current raised the hold leakage (design notes, section 5).

## 4. Set-up and use

The project needs the machine's EDA tools on PATH (xschem, ngspice, Yosys with read_slang, Icarus Verilog, GNU make, Python 3) and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). It is signed off by `signoff`, a sign-off command installed on the machine and not part of this project. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay in signoff/pending the run ends in SIGNOFF OPEN.

Build the macro and run the function bench at typical:

    make function

Run the tests, the same command that CI calls:

    make test

`make signoff` builds every view and runs the whole sign-off, which is what CI does after the tests.

## 5. Benches and simulation time

The function bench (benches/macro.py) writes and reads the checkerboard and its inverse at 100 MHz in four independent parts of eight words each. Each part starts from cell states that hold the opposite data, writes its words, and reads them back in an order that moves every bit of DOUT on every read. A fifth part starts in the settled retention state holding the checkerboard, wakes, and reads all 32 words. The parts run side by side. A bit counts as right only within 20% of its rail 9 ns after the read's clock edge. Energy is taken from VDD and VDDA over the 128 accesses of the four pattern parts.

The ngspice runs below were made with `signoff sim` on this machine (8 cores). CPU time is that of the ngspice processes, from the operating system.

| Run | Parts side by side | Time points per part | CPU time per part | Wall time |
|---|---|---|---|---|
| function at tt | 5 | 6,000 | 18 min | 19 min |
| function at ss_cold | 5 | 5,800 | 17 min | 17 min |
| function at ff_hot, sf_hot, fs_hot together | 15 | 5,000 to 6,000 | 18 min | 37 min |
| unique at tt (beside the hot corners) | 2 | 7,300 | 22 min | 32 min |
| cellstrike, cellhold, retention | 1 | | under 20 s | |

The function bench therefore costs about 90 CPU minutes a corner, and a whole CI run about 500 CPU minutes, which is more than the 30 minutes that CI aims at on 8 cores. The measured CI wall time is printed at the end of every CI run.

## 6. Continuous integration

`.ci/run` checks for its tools, installs pytest, builds every view, runs the tests, runs `signoff run` on signoff/simgard.toml and prints signoff/pending. Its last run on a clean clone with an empty HOME, on this 8-core machine, took 67 minutes of wall time, nearly all of it in the specification rows of the sign-off (4,059 s), with up to 27 ngspice processes at once. It ended in SIGNOFF OPEN with function_tt, function, unique_tt, cell_recovery, cell_hold and retention_voltage met, the energy row missed and every other row listed in signoff/pending.
