# Simgard design notes

## 1. Bitcell sizing from lone-cell strikes and leakage

The first cut of the RHIRS-12T cell was sized from lone-cell runs made outside CI. One cell had WL at 0 V and both bitlines held at the supply by ideal bench sources, with the state set by `.ic` (`uic`). A double-exponential current source of 25 fC (5 ps rise, 50 ps fall, starting at 100 ps) hit Q, QB, S0, S1 or the Q-QB pair, in both states. A node that holds 1 was pulled towards ground and a node that holds 0 was pushed towards the supply, with 25 fC on each node of the pair. Recovery is the last time after the strike start at which a node of the cell lies outside 10% of its rail, and a cell still wrong at 2.9 ns is counted as flipped. Hold leakage is the VDDA and bitline current of one cell in the state Q = 0 at ff_hot, averaged from 1 ns to 2 ns of a transient. All devices are sg13_lv MOS, PMOS at 0.15 um width unless stated. The runs used ngspice 45 with Gear integration and `reltol=1e-4`.

The attempts are listed in the table below. Widths are in um, and every NMOS has a 0.13 um gate.

| Attempt | N1, N2 | N3, N4 | N5 to N8 | P length | Worst recovery tt | sf_hot | ff_hot | Leakage, ff_hot |
|---|---|---|---|---|---|---|---|---|
| 1 | 1.5 | 0.5 | 0.3 | 0.20 | 0.48 ns | S1 and S0 lifts flip | 0.47 ns | 22.8 nA |
| 2 | 2.5 | 0.5 | 0.3 | 0.20 | 2.39 ns | S1 and S0 lifts flip | 0.61 ns | 35.8 nA |
| 3 | 1.5 | 0.3 | 0.3 | 0.13 (P 0.2 wide) | 0.49 ns | S1 and S0 lifts flip | 0.27 ns | 25.3 nA |
| 4 | 2.0 | 0.3 | 0.3 | 0.13 | 0.91 ns | 1.64 ns | 0.33 ns | 29.0 nA |
| 5 | 2.0 | 0.3 | 0.2 | 0.13 | 1.38 ns | 2.15 ns | 0.32 ns | 28.3 nA |

Attempts 1 to 3 confirm the clamp hazard of the plan. The S node that holds 0 sits on the drain of an off PMOS, and a 1.5 um N1 lets a struck S1 rise far enough at sf_hot that N2 and N3 overcome P3 and P1. Widening N1 and N2 alone (attempt 2, and 3.0 um and 3.5 um runs not tabulated) loads S0 and S1 so much that the Q-QB pair strike no longer recovers at tt. What worked was narrowing the Q pull-downs N3 and N4 to 0.3 um, so that a clamped S node cannot pull its Q node, and shortening the PMOS to 0.13 um, so that P1 and P3 win against them. Attempt 4 meets the 2.5 ns recovery at all three corners, but its access devices are as wide as N3 and N4, which breaks the read relation of the cell. Attempt 5 narrows the access devices to 0.2 um and is the cell that is drawn in the schematic. Its slowest case is the Q-QB pair at sf_hot (2.15 ns).

Runs with a kit MIM capacitor (cap_cmim, 2.5 um to 3.5 um square) on S0 and S1 gave leakage of hundreds of nA and flips in every case. The capacitor subcircuit has an internal node that `.ic` did not set, so those runs started away from the stored state and are not valid attempts. The MIM capacitor remains untried.

## 2. Hold leakage needs a retention mode

An sg13_lv NMOS leaks more with a longer gate on this kit. At ff_hot with 1.32 V across it, a 0.15 um wide NMOS leaks 2.2 nA at 0.13 um length, 4.9 nA at 0.18 um and 18.7 nA at 0.5 um, while a PMOS of the same width falls from 2.8 nA to 0.5 nA. In either state four NMOS of the cell are off with the full supply across them, so sizing alone cannot reach the 3 nA hold leakage row of the specification. The first cut leaks 28.3 nA per bit. An earlier version of this note called the row out of reach. That was wrong, because it did not try a source bias on the array, which the macro now has as a retention mode: the cell NMOS sources sit on VSSA, their bodies on VSS, and VSSA rises while SLEEP is high.

## 3. Lean cell and retention bias

The lean cell (cells/bitcell_lean.sch) was sized with the lone-cell benches benches/cell_strike.sp and benches/cell_hold.sp, whose figures come from benches/cell_figures.py. The strike bench holds twenty cells, the ten 25 fC cases awake and in retention, plus the 10 fC Q-S0 pair, with VSSA in retention at VDDA less the bench parameter vret. The hold bench gives the VDDA and bitline current of one cell in each state at the retention bias. Every attempt below was run by editing the cell's sizes and rerunning both benches (schematic, ngspice 45, Gear, reltol 1e-4, MIM at its typical corner unless stated). Recovery is given as the worst case awake / in retention / 10 fC Q-S0, in ns. Leakage is at ff_hot. Read current is the bitline current of one cell at tt with WL at 1.2 V and the bitline held at 1.2 V.

The plan's probe rows were repeated first. The first cut leaks 28.27, 11.10, 8.93 and 7.33 nA at VSSA 0, 0.3, 0.4 and 0.5 V, as the plan says. At VSSA 0.4 V it recovers at ff_hot and flips at every other corner (at tt on QB pulled down and the pair, where the plan had S1 lifted), and it flips on the 10 fC Q-S0 pair at every corner. The plan's best probed point leaks 3.34 nA and holds every strike, but in retention it takes 3.12 ns at fs_hot and 2.90 ns at ss_cold, because the plan judged a cell by its state at 2.9 ns. Meeting 2.5 ns needs vret 0.95 V, which costs 3.82 nA.

All attempts use vret 0.87 V and MIM plates on VSS. Widths and lengths are in um, and every NMOS is 0.13 um long.

| # | N1, N2 | N3, N4 | Access | P1, P2 W/L | P3, P4 W/L | MIM per S node | Leak nA | Read uA | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.8 | 0.2 | 0.2 | 0.15/0.45 | 0.15/0.2 | 20 fF | 3.34 | 119.7 | 1.10/2.37/0.74 | 1.39/2.90/1.67 | 0.97/2.14/0.56 | 1.51/2.36/1.13 | 1.85/3.12/1.14 |
| 1 | 0.8 | 0.2 | 0.2 | 0.15/0.45 | 0.3/0.4 | 20 fF | 2.69 | 119.7 | 1.24/2.41/0.83 | 1.42/3.98/1.78 | 1.12/2.29/0.63 | 1.64/2.44/1.27 | 1.93/3.05/1.24 |
| 2 | 0.5 | 0.2 | 0.2 | 0.15/0.45 | 0.25/0.25 | 30 fF | 2.56 | 111.6 | 1.08/2.32/0.62 | 1.36/2.54/1.00 | 0.90/2.06/0.47 | 1.42/2.22/0.90 | 1.68/2.85/0.93 |
| 3 | 0.6 | 0.2 | 0.2 | 0.15/0.45 | 0.3/0.25 | 20 fF | 2.83 | 115.1 | 0.85/1.72/0.66 | 1.04/2.30/1.68 | 0.72/1.53/0.44 | 1.09/1.65/0.99 | 1.30/2.09/0.93 |
| 4 | 0.6 | 0.2 | 0.2 | 0.15/0.45 | 0.35/0.3 | 20 fF | 2.70 | 115.1 | 0.86/1.68/0.66 | 1.01/1.76/1.67 | 0.75/1.54/0.45 | 1.11/1.65/1.02 | 1.31/2.07/0.95 |
| 5 | 0.6 | 0.2 | 0.15 | 0.15/0.55 | 0.4/0.35 | 20 fF | 2.53 | 113.8 | 0.86/1.65/0.66 | 0.99/1.70/1.69 | 0.77/1.55/0.46 | 1.12/1.65/1.06 | 1.31/2.05/0.98 |
| 6 | 0.6 | 0.2 | 0.15 | 0.15/0.55 | 0.4/0.35 | 22 fF | 2.53 | 113.8 | 0.89/1.71/0.63 | 1.02/1.76/1.34 | 0.78/1.61/0.46 | 1.16/1.71/0.98 | 1.36/2.13/0.94 |

Attempt 1 failed because longer P3 and P4 gates load Q and QB, so the Q-QB pair at ss_cold in retention slowed to 3.98 ns. Attempt 2 failed because 30 fF of MIM makes the 1-to-0 recovery of an S node at fs_hot 2.85 ns, and 2 x 19 um2 of MIM does not fit the cell. Attempt 3 showed the lever: the S-latch trip point is set by N2 against P3 (N1 against P4), so a stronger P3 and P4 help both the lifted S node and the 1-to-0 recovery, which lets N1 and N2 shrink to 0.6 um. Attempt 5 narrows the access devices to the 0.15 um minimum, so that N3 and N4 stay stronger than them, and flips at vret 0.83 V at ss_cold (S0 lifted). Attempt 6 is the chosen cell: 22 fF (3.8 um square MIM) gives margin on the lifted S node. It recovers down to vret 0.83 V and flips at 0.82 V at ss_cold.

The lifted-S-node failure is a cliff. With N1 and N2 at 0.8 um and P3, P4 at 0.15/0.2, 14 fF and 17 fF flip at ss_cold while 20 fF recovers in 0.6 ns, so recovery time gives no warning, and the margin is shown by lowering vret instead.

The retention bias is eight kit rppd resistors of 240 um by 0.5 um in series from VSSA to VSS (0.90 Mohm at ff_hot), beside the 48 um footer. The array's own leakage lifts VSSA against it, so VSSA is highest at ff_hot and near VSS when cold. rppd keeps the corner spread near 10%, where rhigh's 25% would leave 0.84 V at fs_hot. A passive element that only sinks current cannot track VDDA, because its current never falls as VDDA rises; the plan's VDDA reference is therefore not built, and the retention row below holds VDDA - VSSA to the cell's least retention voltage instead. The retention bench (`benches/macro.py retention`, the 16 x 16 array holding the checkerboard with the retention switch, bitlines held at VDDA, settled state from the operating point) gives:

| Corner | VSSA | VDDA - VSSA | VDDA and bitline current per bit |
|---|---|---|---|
| tt | 13.9 mV | 1.186 V | 0.057 nA |
| ss_cold | 1.1 mV | 1.079 V | 0.004 nA |
| ff_hot | 420.4 mV | 0.900 V | 2.649 nA |
| sf_hot | 203.9 mV | 0.876 V | 0.855 nA |
| fs_hot | 213.8 mV | 0.866 V | 1.132 nA |

### 3.1 Retention strikes under mismatch

The lean cell's retention margin was measured on a nominal cell only, so the strike cases in retention are also run under mismatch. benches/cell_strike_retention.sp holds the ten retention cells of benches/cell_strike.sp (25 fC on Q, QB, S0, S1 and the Q-QB pair, both states) with VSSA at vdda - vret, and benches/cell_figures.py reads it with `--retention`. Each mismatch sample is one run of about 3 s. The row cell_recovery_retention_mismatch holds every one of 20 samples to 2.5 ns at ss_cold, sf_hot and fs_hot, with vret at the retention_voltage row's limit. The script also prints flipped_cells, the number of cells with a node on the wrong side of mid-rail at the end of the run. Without mismatch the bench matches the retention cells of the strike bench at ss_cold and vret 0.83 V to 0.2 ps (2.0924 ns worst).

At 830 mV the row failed at every corner. The runs below were made with `signoff sim signoff/simgard.toml cellstrikeret --corner C --samples 20 -j 2`, with `--at vret=...` for the other voltages (schematic, the same 20 seeds at every voltage). A recovery of 3.0 ns means a cell not back in its band at the end of the run. The failing voltages were run again to 15 ns with `--at tstop=15e-9`, which tells a slow cell from one that stays upset.

| vret | ss_cold worst, ns | ss_cold samples over 2.5 ns (flipped_cells > 0) | ss_cold slowest cell back by 15 ns, ns | ss_cold cells not back at 15 ns | sf_hot worst, ns | fs_hot worst, ns |
|---|---|---|---|---|---|---|
| 0.83 V | 3.0 | 16 (12) | 10.18 | 2 | 3.0 (1 sample, not back at 15 ns) | 2.5117 (1 sample) |
| 0.84 V | 3.0 | 13 (6) | 5.09 | 2 | 1.9353 | 2.4405 |
| 0.85 V | 3.0 | 10 (3) | 7.05 | 1 | 1.8885 | 2.3730 |
| 0.86 V | 3.0 | 4 (2) | 4.36 | 1 | 1.8438 | 2.3087 |
| 0.87 V | 3.0 | 2 (2) | 3.24 | 1 | 1.8011 | 2.2474 |
| 0.88 V | 3.0 | 2 (1) | 7.93 | 0 | 1.7603 | 2.1889 |
| 0.89 V | 3.0 | 1 (1) | 4.45 | 0 | 1.7212 | 2.1331 |
| 0.90 V | 3.0 | 1 (0) | 3.12 | 0 | 1.6838 | 2.0799 |
| 0.91 V | 2.4856 | 0 | under 2.5 | 0 | 1.6479 | 2.0289 |
| 0.92 V | 2.1142 | 0 | under 2.5 | 0 | 1.6135 | 1.9802 |

The fs_hot case at 830 mV is the slow 1-to-0 recovery of S1 (sample 14), and the sf_hot case is a lifted S0 that flips (sample 7), as on the nominal cell below 0.83 V. The ss_cold failures are of another kind. They are the strikes that pull QB or Q down (QB in the state Q = 0, the Q-QB pair in both states, and Q once), and most of these cells come back, but only after 2.5 to 10 ns. The Q-QB latch is restored only by the long-gate P1 and P2 and, through the S nodes, by the 0.2 um N3 and N4, and at -40 C in retention these devices run near their threshold. A sample with a weak N3 or N4 against P1 or P2 sits in an intermediate state. In sample 16, after the pair strike in the state Q = 1, QB sits at 0.74 V (vret 0.84 V) between P1, fully on, and N3, and Q stays near 0 V to the end of the 15 ns run up to vret 0.87 V. At 0.88 V the same cell is back after 7.93 ns and at 0.90 V after 3.12 ns, so the recovery time of these cells falls steeply with VDDA - VSSA.

The least retention voltage at which every sample recovers within 2.5 ns at the three corners is 0.91 V, which is 14 ps inside the limit at ss_cold. The retention_voltage row's limit is therefore raised from 830 mV to 910 mV, and the deck's vret follows it. Run at its own vret over the three corners (`--corner ss_cold,sf_hot,fs_hot`), the row gives the figures of the 0.91 V line again. The retention bias of section 3 leaves 0.900 V at ff_hot, 0.876 V at sf_hot and 0.866 V at fs_hot, so the retention_voltage row now fails at these three corners.

The lone-cell benches were also run once at the crossings of architecture section 6. In these decks only the array supply is used, so the supply was moved with `--at vdda=...`, and VSSA sits at vdda - vret with vret at the bench's own value (0.86 V for cellstrike, 0.90 V for cellhold). Recovery is the worst case awake / in retention / 10 fC Q-S0, in ns, and the hold current is per cell.

| Crossing | Command options | Recovery, ns | Hold current |
|---|---|---|---|
| ss, 1.08 V, 125 C | `--corner ss_cold --at temp=125` | 1.44 / 2.35 / 1.12 | 0.168 nA |
| ss, 1.32 V, 125 C | `--corner ss_cold --at temp=125 --at vdda=1.32` | 0.97 / 2.31 / 0.61 | 0.142 nA |
| ff, 1.32 V, -40 C | `--corner ff_hot --at temp=-40` | 0.58 / 1.27 / 0.35 | 0.021 nA |
| ff, 1.08 V, 125 C | `--corner ff_hot --at vdda=1.08` | 1.08 / 1.61 / 0.81 | 3.89 nA |
| tt, 1.20 V, -40 C | `--corner tt --at temp=-40` | 0.77 / 1.56 / 0.59 | 0.006 nA |
| tt, 1.20 V, 125 C | `--corner tt --at temp=125` | 1.04 / 1.95 / 0.69 | 0.682 nA |

Every strike case recovers at these crossings. The 3.89 nA at ff MOS, 1.08 V and 125 C comes from holding VDDA - VSSA at 0.90 V, where the retention bias would leave VSSA at 391 mV (section 5.4 of the architecture). At that point, with vret 0.689 V (`--corner ff_hot --at vdda=1.08 --at vret=0.689`), the lifted S node flips in both states (S1 in the state Q = 0, S0 in the state Q = 1) and the S nodes struck from 1 take 2.55 ns.

### 3.2 VSSA clamp

The eight rppd resistors let VSSA follow the array's leakage, so at ff MOS, 125 C and VDDA 1.08 V the cell kept only 689 mV. The retention switch now holds a clamp referenced to VDDA beside a weak bleed resistor (cells/retention_switch.sch). Three PMOS diodes of 0.15/24 um hang from VDDA through the sleep switch Psleep and are biased by the off current of the PMOS Pbias, so their node REF sits a fixed stack drop below VDDA. The 40 um PMOS Pclamp, its well on VSSA, follows REF and sinks whatever the array leaks beyond what the bleed takes, so VSSA can never rise more than a PMOS threshold above REF. Because Pbias and the diodes are the same device type, the drop holds at sf and fs, and it falls as the temperature rises. The bleed (2 x 500 um rhigh, 2.7 Mohm) holds VSSA near VSS when the array barely leaks, where the clamp is idle. While awake, Psleep is off and Nwake ties the branch to VSS, so the clamp draws only leakage and cannot fight the footer. Cref (0.3 pF to VDDA) holds REF against supply steps and the charge that the clamp gate draws.

Every attempt was run with the retention bench (`benches/macro.py retention`, schematic, 16 x 16 array holding the checkerboard) at ff MOS and 125 C unless stated.

| # | Clamp and reference | VDDA - VSSA at 1.08 V | VSSA at 1.32 V | Cause of failure |
|---|---|---|---|---|
| 1 | NMOS sense device on VSSA driving an NMOS clamp, three PMOS diodes fed by a long NMOS from REF to VSSA, gate on VDDA | 0.80 V | 0.30 V | At 125 C an ff NMOS needs only 0.05 V of gate drive for 10 nA, so the sense device went into triode with the clamp gate at VSSA, and the reference had no headroom above VSSA. VSSA was set by the clamp acting as a diode, not by the loop |
| 2 | PMOS clamp on three 0.15/12 PMOS diodes biased by an off NMOS, eight rppd resistors kept | 0.861 V | 0.353 V | The off NMOS bias lost saturation and gained drain-induced current as REF rose, so VSSA moved only 0.55 V per volt of VDDA, short of the 0.37 V that the hold row needs at 1.32 V. At sf_hot the slow NMOS bias and the fast PMOS diodes left the clamp idle |
| 3 | Off PMOS bias, 0.15/24 diodes, 40 um clamp, 2.7 Mohm rhigh bleed | 0.880 V | 0.377 V | Kept |

On the way to attempt 3, the hold bench failed with cell 0,0 off its state, because the uic start drew charge from REF into the clamp gate and the clamp then pulled VSSA down by 120 mV, which the array's leakage takes microseconds to restore. The macro decks now start every node of the retention switch at its operating-point value, Cref holds REF, and the hold run holds REF with the same bench switch that holds VSSA for its first 10 ns. The strike bench's awake operating point at ss_cold also stalled in gmin stepping while the branch floated, which Nwake removes. A bleed of 0.9 Mohm (the former resistor) took most of the current at 1.32 V and left the clamp's gate drive changing by 70 mV over the supply range, so the bleed was made three times weaker. The 20 um clamp of an intermediate step left 0.834 V at fs_hot, where the slow PMOS clamp carries the fast NMOS leakage.

The switch of this section gave the figures below (schematic). The retention voltage was least at fs_hot and 1.08 V, 18 mV above the 830 mV row of that time and 12 mV under the 0.86 V aim. The clamp draws 4.5 nA at ff_hot.

| Corner | VDDA - VSSA at 1.08 V | at 1.32 V | VSSA at 1.32 V |
|---|---|---|---|
| tt | 1.051 V | 1.267 V | 53 mV |
| ss_cold | 1.075 V | 1.307 V | 13 mV |
| ff_hot | 0.880 V | 0.943 V | 377 mV |
| sf_hot | 0.907 V | 0.976 V | 344 mV |
| fs_hot | 0.848 V | 0.986 V | 334 mV |

The clamp's loop is checked by `benches/regulator.py loop`, which breaks the VSSA net between the array and the switch with a bench voltage source. The clamp senses and drives the same net, so the return ratio there is the switch's admittance over the array's, and the voltage injection measures it exactly. The start-up run (`benches/regulator.py startup`) starts from the awake operating point and lets SLEEP_N fall. Only the array's leakage lifts VSSA, against 256 S nodes with 22 fF each, so VSSA settles over tens of microseconds. The clamp never lets it overshoot.

The remaining rows and crossings on that switch are listed below (schematic, one run each).

| Run | Corner | Figure |
|---|---|---|
| hold | ff_hot | 2.885 nA per bit, VSSA 377.5 mV after release against 377.1 mV at the operating point |
| regloop | tt, ss_cold, ff_hot, sf_hot, fs_hot | phase margin 103.1, 91.9, 101.2, 94.5, 111.5 degrees; unity gain at 6.6, 4.3, 163.5, 69.7, 53.4 kHz |
| regstart | tt, ss_cold, ff_hot, sf_hot, fs_hot | VSSA within 10 mV after 27.8, 0, 45.0, 51.6, 101.1 us, 780 to 790 points and 76 to 98 CPU seconds each |
| strike | fs_hot | recovery 2.284 ns, Q-S0 pair 0.965 ns, VSSA in retention 232 mV |
| strike | ss_cold | recovery 1.076 ns, Q-S0 pair 1.242 ns, VSSA in retention 4.8 mV |
| retention | ff MOS, 125 C, 1.08 V, passives at bcs | 879.8 mV |
| retention | ff MOS, 125 C, 1.08 V, passives at wcs | 877.4 mV |
| retention | ss MOS, 125 C, passives at wcs, 1.08 and 1.32 V | 956.7 and 1167.9 mV |

Where the clamp is idle (tt, ss_cold) the switch's admittance is the bleed and the off footer, so the phase margin there is that of a passive load and not of the clamp.

### 3.3 Averaged reference, power-up and supply steps

Under mismatch the clamp of section 3.2 spread by 5.6 to 10.3 mV sigma at VDDA 1.08 V (retention bench, 10 samples at ff_hot, sf_hot and fs_hot), because its three diodes repeat the threshold mismatch of the one small bias PMOS, and one macro in ten fell below the hot retention row at fs_hot. After power-up, Cref had coupled REF up to VDDA, the diodes were reverse-biased while awake and only the bias PMOS's off current discharged REF, so retention entered in the first tens of microseconds found the clamp off.

The reference now holds four copies of that stack, each three 0.15/24 um PMOS diodes on a 2.6/0.3 um off PMOS, tied in parallel. The copies average the threshold mismatch, and the one geometry keeps the tracking between the bias and the diodes at ff, sf and fs. The clamp is 96/0.5 um, whose longer gate makes its gate-source voltage move less with the VSSA that the supply sets. While awake, two stacked minimum NMOS (Nref1, Nref2, gates on SLEEP_N) hold REF at VSS, so retention entered at any time after power-up starts with the clamp on. Stacked, they leak less off REF in retention than one device. Four 1.6 pF MIM capacitors from VSSA to VDDA (Cstep1 to Cstep4) make VSSA follow part of a fast supply step, so the cell voltage dips less before the clamp acts. They add about 4,100 um2 of MIM beside the array, which the floorplan must place.

Attempts 1 to 4 ran the retention deck with the switch netlist edited, at the corner's models, and attempts 5 to 9 ran the retention and regstep benches (schematic).

| # | Change | Result | Cause and fix |
|---|---|---|---|
| 1 | Bias 5.2/0.6, diodes 0.3/48, clamp 80/0.5 | sigma 2.74 mV at fs_hot, 1.08 V (12 samples); fs_hot 846 mV, ff_hot 886 mV | A longer bias leaks relatively more at ff, so REF no longer tracks between ff and fs |
| 2 | Bias 10.4/1.2, diodes 0.6/96 | sigma 1.57 mV; ff_hot at 1.32 V 1002 mV and 3.24 nA per bit | The same loss of tracking; the hold row breaks |
| 3 | Bias as four series off PMOS of 10.4/0.3 | fs_hot 895 to 1051 mV, ff_hot 930 to 1131 mV over the supply range | Each device holds only a fraction of REF, under 3 kT/q, so the bias current follows REF and the supply |
| 4 | Bias 10.4/0.3, diodes 0.6/24 | fs_hot at 1.08 V 819 mV | The 0.15 um diode width is part of the tracking (narrow-width effect) |
| 5 | Four copies of the landed reference, clamp 120/0.5 | sigma 1.6 mV (12 samples); fs_hot 862 mV, ff_hot at 1.32 V 919 mV | Kept as the basis |
| 6 | One minimum NMOS from REF to VSS while awake | ff_hot at 1.32 V rose to 932 mV, 2.894 nA per bit | About 2 nA leaks off REF in retention against 20 nA of bias; two stacked devices give 925 mV |
| 7 | Clamp 120 to 96 um | ff_hot at 1.32 V 917 mV; worst of 20 samples 2.969 nA per bit | Kept |
| 8 | Supply-step run on attempt 7 | least 818.8 mV at fs_hot, 828.6 at sf_hot, 834.0 at ff_hot | VSSA holds about 15 pF to VSS, so the cell voltage fell almost the whole 100 mV before the clamp moved VSSA. Cstep added: 855.7 mV |
| 9 | Ringing taken as the largest pass beyond the new level | 14.5 mV at ss_cold | That measure counted the step's capacitive kick, which then decays through the bleed. The figure is now the swing back through the new level after the largest excursion |

A regulator with an error amplifier, the plan's preferred form, was estimated from its poles and not simulated. VSSA carries about 15 pF, and its pole moves with the clamp current from nanoamperes at ss_cold to microamperes at ff_hot. For a gain of 10 with the second pole above the loop's unity-gain frequency at ff_hot, the amplifier needs about 70 nA, while the hold row leaves about 25 nA. At tt and ss_cold the leakage cannot lift VSSA to a regulated level within the 120 us start-up row, and an amplifier saturated there gives no unity-gain crossing. The switch therefore stays a follower, and its loop run still measures a loop with no gain stage.

The figures below come from `signoff sim signoff/simgard.toml retention regloop regstart regstep` at the corners of their rows and `signoff sim signoff/simgard.toml hold --corner ff_hot`, on the sources of this section (schematic). VDDA - VSSA is given at both supplies.

| Corner | VDDA - VSSA at 1.08 V | at 1.32 V | Switch VDDA current at 1.08 / 1.32 V |
|---|---|---|---|
| tt | 1046.6 mV | 1264.7 mV | 0.09 / 0.12 nA |
| ss_cold | 1075.2 mV | 1306.8 mV | 0.003 / 0.007 nA |
| ff_hot | 861.6 mV | 917.3 mV | 20.1 / 21.7 nA |
| sf_hot | 889.3 mV | 954.4 mV | 9.9 / 10.6 nA |
| fs_hot | 861.4 mV | 988.2 mV | 3.9 / 4.4 nA |

Over the hot corners and both supplies VDDA - VSSA spans 861.4 to 988.2 mV (847 to 986 mV before). Under mismatch at 1.08 V (20 samples, row retention_voltage_mismatch_hot) it spans 847.4 to 867.7 mV at ff_hot (sigma 5.19 mV), 875.8 to 895.0 mV at sf_hot (4.73 mV) and 849.1 to 864.0 mV at fs_hot (3.84 mV), against 10.3, 9.1 and 5.56 mV sigma before. At ff_hot and 1.32 V over 20 samples (`signoff sim signoff/simgard.toml retention --corner ff_hot --at vdda=1.32 --samples 20`), VDDA - VSSA spans 901.0 to 923.2 mV and the array's VDDA and bitline current with the switch's own 20.0 to 25.1 nA is 2.834 to 2.969 nA per bit, under the 3.0 nA hold row by 1% in the worst sample. The hold bench gives 2.725 nA per bit with VSSA at 403.6 mV after release (402.7 mV at the operating point).

| Corner | Phase margin, worse supply | Start-up settle | Least VDDA - VSSA after SLEEP | REF when SLEEP rises | Least VDDA - VSSA in the supply step | Step settle | Ringing |
|---|---|---|---|---|---|---|---|
| tt | 157.55 deg (1.20 V) | 42.63 us | 1158.1 mV | 3.7 mV | 1065.5 mV | 52.3 us | 0 mV |
| ss_cold | 151.18 deg (1.08 V) | 42.55 us (3.51 mV band) | 1076.0 mV | 1.1 mV | 1075.2 mV | 112.2 us | 0 mV |
| ff_hot | 151.06 deg (1.32 V) | 12.79 us | 917.3 mV | 8.2 mV | 871.31 mV | 2.31 us | 0.26 mV |
| sf_hot | 147.80 deg (1.32 V) | 18.02 us | 888.57 mV | 3.3 mV | 867.41 mV | 6.04 us | 0.13 mV |
| fs_hot | 158.67 deg (1.08 V) | 20.41 us | 861.44 mV | 2.0 mV | 855.65 mV | 0.001 us | 0 mV |

The start-up bench ramps VDDA, SLEEP_N and the bitlines from 0 V in 1 us with every node from zero, and the cells' stored nodes start 10 mV up so that each cell powers into a chosen state; the bench fails if a cell is left unresolved. SLEEP_N falls 5 us after the ramp starts, and settle_us counts from then until VSSA stays within 10 mV of its operating-point level, a band narrowed to half the move where the start already lies inside it (ss_cold). The supply-step bench starts in the settled retention state and moves VDDA and the bitlines by 100 mV in 1 ns, and back 200 us later, stepping down first where the range allows (tt, ff_hot) and up first at the 1.08 V corners. The strike bench gives 2.208 ns of recovery at fs_hot (2.294 ns before) and 1.078 ns at ss_cold, and VSSA moves 2.2 and 3.1 mV after a strike in retention.

## 4. Periphery first cut

The decoder, column periphery and sequencer were each sized on a block bench (benches/decoder.sp, benches/column.sp, benches/sequencer_tran.sp) before the whole macro was assembled. The failures met on the way are below.

| Block | Failure | Cause | Fix |
|---|---|---|---|
| Decoder | The previous wordline was still at 0.71 V 1 ns after WLEN fell at ss_cold | Every device on the deselect edge was at minimum | WLEN PMOS of the predecode NAND3 at 1.0 um, first driver stage PMOS at 0.6 um; deselect is 0.60 ns at ss_cold |
| Decoder | WLR led the far wordline by only 8 ps at sf_hot | The replica predecode line carried two NOR inputs where a real one carries four | Two NOR2 held like half-selected rows on the replica line; WLR now lags by 28 to 81 ps at every corner |
| Decoder | Energy 0.30 pJ per access at tt against the 0.15 pJ budget of the plan | Two wordlines (real and replica, about 33 fF each) and the 80 um predecode lines | Not fixed; the total energy row is judged on the whole macro |
| Column | SAE to DOUT 0.72 ns at ss_cold | A 2u/4u SAE driver and a three-stage latch path | 4u/12u SAE driver, an output NAND that repeats the latch gate, 3 um tail, 1.5 um cross-coupled NMOS; 0.52 ns at ss_cold, still above the 0.45 ns of the plan |
| Column | Bitline fully discharged at SAE in the block bench | The cell reads at 136 uA, two access devices pulling each bitline | SAE timed closer to the wordline in the block bench; in the macro the sequencer times it from WLR |
| Column | The unwritten bitline droops to 0.66 V during a write at tt | The NMOS write mux passes the PMOS holder's level only up to VDD less a threshold | Fixed by the write driver of section 4.1 |
| Sequencer | SAE fired during a write in the RTL bench | The write flag cleared while WLR was still high | The access ends only after WLEN and WLR are both low |
| Sequencer | The SPICE netlist's ports came out in another order | read_slang does not keep the module's port order | syn/kit_cells.py writes the .subckt line in the RTL's order, and a test checks it |
| Sequencer | Energy about 1.0 pJ per access at tt against the 0.75 pJ budget | 17 registers at about 37 fJ each per clock | Not fixed; pulsed latches for the address and data registers are the next lever |

### 4.1 High side of a write

At ss MOS, 1.08 V and 125 C the column block bench read every bit inverted (-137 mV at its sense enable), because the writes before the reads never committed: the bitline that the driver held high sagged from 1.1 V to 0.36 V while its partner fell, the NMOS mux passing VDD less a threshold and the 0.3 um holder losing to the cell's two access devices. The write driver now holds the side that is written high at VDD. Each write node has a 2.0 um PMOS pull-up that shares the gate of its 1.0 um pull-down, so the node is at VDD unless it is written low and the two never conduct together. Beside each 1.0 um NMOS of the mux is a 2.0 um PMOS, gated by the select inverted inside the driver, so the bitline receives the full VDD. An idle write node sits at VDD, so the off mux has no voltage across it. The column bench now writes with the sequencer's shortest pulse at its crossing (`wl_pulse_ns` in crossings/crossings.toml, from `signoff sim crossings/crossings.toml write`, rounded down), and the commit row is also run at ss, 1.08 V and 125 C (row commit_ss_hot).

The write bench prints the high bitline's least level while the wordline is up. The table gives it before and after the change (`signoff sim signoff/simgard.toml write --corner tt,ss_cold,ff_hot,sf_hot,fs_hot`, and `--corner ss_cold --at temp=125` for the crossing, schematic, before the loads of section 5.1).

| Corner | High bitline, before | after | Write time after | Pulse ratio, before | after |
|---|---|---|---|---|---|
| tt | 560.8 mV | 1036.7 mV | 0.1255 ns | 1.435 | 1.501 |
| ss_cold | 537.9 mV | 964.5 mV | 0.1983 ns | 1.545 | 1.565 |
| ff_hot | 639.2 mV | 1135.8 mV | 0.0997 ns | 1.225 | 1.315 |
| sf_hot | 525.8 mV | 965.2 mV | 0.1771 ns | 1.216 | 1.269 |
| fs_hot | 504.3 mV | 921.0 mV | 0.1579 ns | 1.433 | 1.488 |
| ss, 1.08 V, 125 C | 505.5 mV | 950.2 mV | 0.2068 ns | 1.281 | 1.335 |

At the nine crossings the write bench gives a pulse ratio of at least 1.146 (ff_hot_wcs) and a high bitline of 935 to 1140 mV, and the column bench reads no wrong bit, with 129.4 mV at its sense enable at ss_hot_low and 134.0 mV at ss_cold_bcs (`signoff sim crossings/crossings.toml write column`, before the loads of section 5.1). On the merged sources with those loads, `signoff sim crossings/crossings.toml column --corner ss_hot_low` reads no wrong bit, with 85.7 mV at its sense enable and the high bitline at least 894.5 mV; the other crossings were not run again. The sense bench at every corner gave no failed write in 50 samples and a least margin of 332.2 mV at ss_cold. On the merged sources with the loads of section 5.1, `signoff sim signoff/simgard.toml sense --corner ss_cold --at temp=125` gave no failed write in 10 samples and a least margin of 383.6 mV. In the column bench at tt_hot a write cycle draws 1.877 pJ against 1.612 pJ with the former driver, and a read cycle 1.323 against 1.315 pJ, partly because the driver now restores the low bitline from VDD before the precharge returns.

| Attempt | Result | Cause | Fix |
|---|---|---|---|
| Cross-coupled 1.0 um PMOS keeper on each bitline pair in the precharge cell, NMOS mux kept | Column bench at ss_hot_low with a 0.8 ns pulse: high bitline least 621 mV, 32 wrong | The keeper turns on only as the partner bitline falls, and there the partner falls while the wordline rises | Replaced by a driven path |
| 1.0 um PMOS mux beside the NMOS, 1.0 um pull-up gated like its pull-down | 733 mV, 32 wrong | Two 1.0 um PMOS in series against the written cell's two access devices | Pull-up and PMOS mux at 2.0 um |
| 2.0 um pull-up and PMOS mux | 894 mV, still 32 wrong with the 0.8 ns pulse | The cell, not the bitline, limits there: the write needs 0.72 ns to its S0/S1 crossing, and the bench's 0.8 ns pulse was far shorter than the sequencer's 1.93 ns | The column bench takes its pulse from the crossing: no wrong bit, 129 mV at the sense enable. The former driver also passes with that pulse, with its high bitline at 343 mV |

In the first sense run at ss, 1.08 V and 125 C, on the write branch before the loads of section 5.1, sample 2 stopped with 'timestep too small' at 27.6 ns in the bench's clock buffer, and the row was not measured. The sense bench has no rerun for a stalled sample. The merged sources ran all ten samples of that crossing without a stall.

## 5. Whole macro

The function bench (benches/macro.py) simulates the whole macro on transistors: about 5,000 PSP devices with the sequencer's kit cells, the 512 MIM capacitors of the array, the bench's input buffers and output registers.

| Failure | Cause | Fix |
|---|---|---|
| The operating point of the whole macro had not converged after 7 minutes of gmin stepping | 1,024 cell `.ic` values on 5,000 devices, and latches in the periphery with no initial state | The pattern parts start with `uic` from initial conditions on every cell node, the MIM capacitors' internal nodes and the bitlines; the sequencer is reset in the first cycle. The first access checks every cell of the part, so a cell disturbed at power-up fails the bench |
| A cell's S node set by `.ic` fell to 0 V at the first time step | The MIM capacitor's internal node, behind its 55 mohm series resistor, starts at 0 V with `uic` | The internal nodes get the same initial condition as S0 and S1 |
| No bench could start in the settled retention state of the whole macro | VSSA settles over microseconds, and the whole macro's operating point does not converge | The wake part first solves the operating point of the array and the retention switch with the bitlines held at VDDA (15 s), checks every stored state and VSSA, then starts the whole macro from those node voltages with SLEEP high |
| A 0.2 ns time step cap made 40% more time points than a 1 ns cap for the same result | `tran TSTEP` caps the internal step | `tran 1n`; Gear with reltol 1e-3. A looser setting (abstol 1e-10, vntol 1e-5, chgtol 1e-13) halved the points but changed the outcome of a write, so it is not used; trapezoidal integration was 30% faster but gave 9% less VDD energy than Gear over the same window, so Gear is kept |
| VSSA rises 22.6 mV at ff_hot with 16 columns reading, against the 20 mV footer budget of the plan | The 48 um footer | Not fixed. A 64 um footer lowers VSSA in retention at ff_hot from 420 mV to 386 mV through its own off current, which raises the array's hold leakage from 2.65 to 2.81 nA per bit; nine bias resistors instead of eight then give 2.72 nA and leave 0.862 V on the cell at sf_hot. The hold leakage row is the binding one, so the 48 um footer stays |

The function bench measures energy at 2.89 pJ per access at tt, above the 2.0 pJ row. It is listed as unmet. The block benches put the excess in the sequencer's registers, the SAE net with eight amplifiers, and the half-selected bitlines, which swing fully during a write (section 4).

### 5.1 Wire loads from the cell pitch

The estimated wire loads were redone from the pitch that the MIM landings set, 6.0 um by 8.8 um a cell (architecture, section 8). A wordline runs along a row for 96 um and a bitline along a column for 140.8 um, at 0.2 fF/um, which gives 19.2 fF and 28.16 fF where the netlists had 16 fF for both. scripts/gen_array.py holds the pitch and derives every array line from it, and the sense bench's reduced array takes the same capacitors. The kit's routing RC fit for its digital flow (0.169 fF/um on Metal2, 0.183 fF/um on Metal3) averages routed standard-cell nets, so it was not used for lines at array pitch beside their neighbours. The periphery follows the same pitch, as the table shows.

| Line | Length | Wire |
|---|---|---|
| Column control lines across eight bit slices of 12 um | 96 um | 19.2 fF |
| Read line, mux to amplifier | 12 um | 2.4 fF |
| PREAi_N | 140.8 um | 28.16 fF |
| PREBj_N | 35.2(j+1) um | 7.04 to 28.16 fF |
| Decoder input wires | 35.2 um | 7.04 fF |
| Replica wordline, four segments | 24 um each | 4.8 fF and 16.5 ohm each |
| Top-level controls across the width | 96 um | 19.2 fF |
| Decoder inputs and WLR along the height | 140.8 um | 28.16 fF |
| Write data | 48 um | 9.6 fF |

The offset, decoder and sequencer block benches carry the same wire. The loads move the figures as below (`signoff sim signoff/simgard.toml BENCH --corner tt,ss_cold,ff_hot,sf_hot,fs_hot` on the new loads and the switch of section 3.2, schematic; the figures before are those of README section 3 before this change).

| Bench | Figure | Before | After |
|---|---|---|---|
| read | read access at ss_cold (tt, ff_hot, sf_hot, fs_hot) | 3.481 ns (2.077, 1.485, 2.569, 2.647) | 3.658 ns (2.201, 1.548, 2.699, 2.785) |
| read | least differential at SAE, sf_hot | 1036 mV | 907 mV |
| write | write time at ss_cold | 0.204 ns | 0.205 ns |
| write | least pulse ratio, sf_hot | 1.216 | 1.347 |
| sense | least margin, ss_cold, 10 samples | 329.3 mV | 318.2 mV |
| offset | sigma at ff_hot, 50 samples | 13.45 mV | 13.51 mV |
| strike | recovery at fs_hot | 2.294 ns | 2.294 ns |
| function, tt | energy (VDD, VDDA) | 3.10 pJ (2.16, 0.94) | 3.48 pJ (2.25, 1.24) |

The tt energy is the function bench's own arithmetic over its eight pattern parts, which read every bit right; most of the 0.38 pJ rise is bitline wire on VDDA (16 lines of 12.16 fF more, swung about 1.1 V at 1.2 V, 0.26 pJ). The wake part of that run stopped at its start check, and its cause is in the table below.

| Bench | Failure | Cause | Fix |
|---|---|---|---|
| function, tt | The wake part stopped with 'cell 0,0 lost its initial state before the first access' | Under uic the predecode lines started at 0 V, so every row was selected and all 16 wordlines rose for about 0.2 ns, and the gate nodes inside the kit's MOS drew charge at the first steps; with the footer off, VSSA went from 42 mV at the operating point to 193 mV (141 mV on the old loads), against the state check's 10% of the cell's supply | Every macro deck now starts the predecode lines at VDD, their idle level, and the wake part holds VSSA and REF at their operating-point levels through a bench switch for its first 10 ns, as the hold bench does, 15 ns before SLEEP falls |
| decoder | WLR now leads the far-end wordline by up to 43 ps at ss_cold, where it lagged by 28 to 81 ps | The replica predecode line REPL_N carries no wire, while the real predecode lines are heavier | Open. 29.92 fF on REPL_N (a replica row above row 15) gave a lag of 104 to 269 ps and 0.04 pJ more decoder energy, and was not kept. The lead costs no sense margin here (318 mV least), and the replica bitline of the sense timing replaces this path |

## 6. Benches for the timing, stability, leakage and upset rows

The read, write and hold benches run the whole macro (benches/macro.py); the sense bench runs a bit slice (benches/slice.py); the offset, cellread and snm benches run one amplifier or one cell under mismatch; the strike bench runs the array with its precharge, wordline drivers and retention switch (benches/strike.py). Every figure below comes from schematic netlists.

| Bench | Failure | Cause | Fix |
|---|---|---|---|
| hold | VSSA jumped from the settled 420 mV to 498 mV in the first 0.1 ns of the run at ff_hot and had come back only 11 mV after 300 ns, so the leakage was read at the wrong bias (2.53 instead of 2.67 nA per bit) | With `uic`, the gate node inside every kit MOS (behind its gate resistance) starts at 0 V, and the charge that those nodes draw in the first picoseconds passes through VSSA, which takes microseconds to settle | A bench source holds VSSA at the settled level of the array's operating point through a switch for the first 10 ns, then lets it go; the bench fails if VSSA then moves more than 10 mV (it moved 1.1 mV at ff_hot) |
| hold | The operating point of the whole macro, seeded by `.nodeset` on every cell node and VSSA, had not converged after 6 minutes of gmin stepping | As in section 5 | Not used; the array's own operating point gives VSSA and the cell levels |
| snm | Both stored states gave the same noise margin | With both cells in one run, the flip of one made ngspice re-solve the whole circuit by gmin and source stepping, and the other cell flipped with it | One DC sweep for each state |
| offset | The decision depends on the value that the SR latch holds: the offset moved by 79 mV at tt and 125 mV at ff_hot between the two held values (mean of 50 and 20 samples) | The NAND SR latch's input capacitance depended on its state: its stacked NMOS had floating sources and its PMOS drains sat at the held level, so one output of the StrongARM carried more load than the other, toward the previous read | The latch takes S_N and R_N through two identical inverters, which both return high every cycle, so the amplifier sees the same load whatever the latch holds; the set and reset pulses drive the output directly and weak keepers hold it. The held value now moves the offset by under 0.5 mV in every sample (offset bench: tt 50 samples, ss_cold and ff_hot 20). The bench still searches with the latch holding each value and prints half their difference as history_mv |
| offset | Offset sigma 20.95 mV at tt over 50 samples, against the 15 mV budget | The 1 um by 0.13 um input pair alone gives about 15 mV; the cross-coupled pair and the load add the rest | Input pair widened to 3 um (first attempt): 13.7 mV at tt over 50 samples (2 um gave 16.4 mV); over 50 samples at the other corners 10.9 (ss_cold), 17.0 (ff_hot), 14.2 (sf_hot) and 13.9 mV (fs_hot), so the row stays unmet at ff_hot (offset bench, schematic). With the new latch the amplifier's outputs drive 1.5 um of gate instead of 4.5 um, so SAE to DOUT at ss_cold fell from 0.520 to 0.491 ns, still above the 0.45 ns of the plan; the column's read energy at tt rose from 0.732 to 0.762 pJ (column block bench, nominal models). The sense margin subtracts six times the measured 17.0 mV |
| offset | Offset sigma 17.0 mV at ff_hot over 50 samples with the 3 um input pair, against 15 mV | At ff_hot the input pair's gates sit 65 mV below a 1.32 V VDDA, so its overdrive is large and the integration phase gives little gain before the cross-coupled NMOS take over; the mismatch of those 1.5 um NMOS then reaches the input almost undivided | Second attempt, not landed. Offset bench at ff_hot over 50 samples: a 0.2 um gate on the 3 um input pair alone gave 17.6 mV, worse; the latch NMOS widened from 1.5 to 4.5 um alone gave 15.15 mV; the latch NMOS and the input pair both at 4.5 um gave 12.7 mV at ff_hot, 10.4 (tt), 8.8 (ss_cold), 10.8 (sf_hot) and 10.2 mV (fs_hot), which meets the row. SAE to DOUT at ss_cold rose from 0.491 to 0.579 ns (column block bench, benches/column.sp with its corner lines set to ss_cold by hand). A whole CI run on that amplifier, with the sense margin subtracting the 15 mV budget, gave read access 3.50 ns at ss_cold (read bench), sense margin 274 mV at ss_cold (sense bench), energy 3.03 pJ at tt and no wrong read at tt, ss_cold, ff_hot and fs_hot (function bench), all schematic, but the function bench's part 3 at sf_hot stopped with 'timestep too small' 86 ns into its 365 ns, so the function row could not be judged and the amplifier was not kept. That part's deck, as the macro bench wrote it in that run, was run again by hand with the transient's largest step set to 20 ps (`tran 1n 365.000n 0 20p uic`): it ran to the end in 27.6 minutes of analysis time (the function parts of that run at the other corners averaged 19 to 23 CPU minutes), with its cells in their initial states before the first access and no wrong read, checked with the macro bench's own read_errors and check_states. The stall is thus the solver's, not the circuit's. Next: a largest step in the macro bench's transients, then the amplifier again and a whole CI run |
| offset | Offset sigma 17.0 mV at ff_hot with the 3 um input pair and 1.5 um latch NMOS, against 15 mV | As in the row above: at ff_hot the mismatch of both pairs reaches the input | Third attempt, kept: the input pair and the latch NMOS both at 4 um. The ff_hot figures of the first two attempts fit a variance of 599/W_in + 134/W_latch (mV squared, widths in um), which gives 12.8 mV for the 4.5 um pairs against 12.7 mV measured. The fit puts both pairs at 3.5 um at 14.5 mV, too close to 15 mV for a sigma from 50 samples (whose own spread is about 10%), and at 4 um at 13.5 mV, so 4 um was simulated and 3.5 um was not. Offset bench over 50 samples, schematic: 13.45 mV at ff_hot, 11.01 (tt), 9.18 (ss_cold), 11.33 (sf_hot) and 10.74 mV (fs_hot). SAE to DOUT at ss_cold is 0.560 ns (column block bench with its corner lines set to ss_cold by hand), between the 0.491 ns of the 3 um pair and the 0.579 ns of 4.5 um, so the 0.45 ns of the plan stays unmet. With the lean cell of the row below, the read bench gave 3.48 ns at ss_cold, 2.57 ns at sf_hot and 2.64 ns at fs_hot, and the sense bench, subtracting six times 13.45 mV, a sense margin of 329 mV at ss_cold, 466 (tt), 592 (ff_hot), 449 (sf_hot) and 407 mV (fs_hot) (least of 10 samples, no failed write), all schematic. The function bench, whose sf_hot part stalled on the 4.5 um amplifier, was not rerun |
| cellread | Read current sigma over mean 5.8% at ss_cold over 50 samples, against the 5% budget | The 0.15 um access NMOS set the read current and its mismatch: at ss_cold their overdrive is small, so their threshold mismatch (about 28 mV for 0.15 by 0.13 um, from the kit's mismatch model) counts in full | First attempt, not landed: all four access NMOS of the lean cell widened, and the lone-cell and array benches run on that copy of the cell with `signoff sim`. At 0.2 um: cellread 0.054 at ss_cold, still unmet. At 0.3 um: cellread 0.045 at ss_cold (0.023 to 0.045 over the corners, 50 samples); read_snm 128 mV at ff_hot (141 mV at fs_hot before; 30 samples); cell_hold 2.66 nA (2.65); cell_recovery 2.20 ns at fs_hot (2.19); retention_voltage 866 mV at fs_hot (866); seu_recovery 2.19 ns and seu_qs0_stretch 0.99 ns at fs_hot (strike bench, that corner only); write_time 0.207 ns and write_pulse 1.56 at ss_cold (write bench, that corner only). The function, unique, hold, read and sense rows and the other corners of strike and write were not run on it, so the cell stays at 0.15 um and the row stays unmet. The sense margin subtracts 3.5 times the measured figure |
| cellread | Read current sigma over mean 0.058 at ss_cold with 0.15 by 0.13 um access NMOS, against 0.05 | As in the row above | Second attempt, kept. Each variant below was run at ss_cold on the cellread bench (50 samples), the snm bench (least of 30 samples), the cellhold bench (ff_hot) and, where noted, the write bench, all schematic. Access NMOS at 0.3 um alone gave 0.045, but they are then wider than N3 and N4 (0.2 um), which breaks the read relation of the cell, and read_snm fell to 128 mV at ff_hot. Access at 0.3 um with N3 and N4 at 0.4 um gave 0.0445 and 137 mV at ff_hot, but 2.92 nA of cell_hold against 2.7 nA, from the off current of the wider N3 and N4. Access at 0.15 by 0.26 um gave 0.039, 220 mV at ff_hot and 2.65 nA, but write_pulse 1.17 at ss_cold and 0.83 at sf_hot, because the weaker access devices slow the S0/S1 crossing. Access at 0.2 by 0.2 um gave 0.040, 183 mV at ff_hot, 161 mV at fs_hot, 2.65 nA, and write_pulse 1.38 at ss_cold and 1.08 at sf_hot. Access at 0.25 by 0.2 um is kept, because it has the best margin on every row that the variants moved. Cellread over 50 samples: 0.0367 at ss_cold, 0.026 (tt), 0.021 (ff_hot), 0.030 (sf_hot) and 0.027 (fs_hot), and the cell holding 0 within 0.001 of these; the read current at ss_cold is 69.4 uA against about 64 uA before. read_snm 148 mV at fs_hot, 164 (ff_hot), 191 (sf_hot), 218 (tt) and 231 mV (ss_cold); cell_hold 2.66 nA; cell_recovery 2.19 ns at fs_hot; retention_voltage 865 mV at fs_hot; write_pulse 1.22 at sf_hot and write_time 0.199 ns at ss_cold (write bench, every corner); seu_recovery 2.19 ns at fs_hot, 0.92 (tt), 1.07 (ss_cold), 1.48 (ff_hot) and 1.71 ns (sf_hot), and seu_qs0_stretch 1.22 ns at ss_cold (strike bench). The longer gate leaves the retention leakage where it was, because in retention the wordline is at 0 V and the low cell nodes at VSSA (0.42 V at ff_hot), so the access devices sit far below threshold. Each cell now adds 0.4362 fF to its bitlines instead of 0.2735 fF (slice bench, junction mode, tt), and the sense margin subtracts 3.5 times 0.0367 |
| function | On the amplifier with 4.5 um input pair and latch NMOS, the function bench's part 3 (words 24 to 31, 365 ns) at sf_hot stopped at 85.99 ns with 'Timestep too small; time = 8.59917e-08, timestep = 1.25e-21: trouble with node "clk"'. The deck that the bench wrote in that run, rerun by hand, stopped at the same time point with the sparse solver and with KLU | At that instant the end of a write releases the asynchronous reset of the two start registers (active and write, sg13g2_dfrbpq_1, each behind a clock gate on CLK): start_reset_n is between 0.44 and 0.84 V and the registers' internal nodes are mid-swing, one of them 1.25 V against the 1.08 V supply. The same deck with every node saved and the output starting at 84.9 ns accepted the same time point and took the next step of 0.108 ns to 86.1 ns without trouble, so the circuit has a solution there and the failure is ngspice's step control near that event, not a fault of the circuit | The function and unique parts are now four and eight words long and solved with KLU. On that amplifier at sf_hot the two parts that hold words 24 to 31 ran to the end with no wrong read (584 and 569 CPU seconds, 2,814 and 2,815 time points; scratch runs of the macro bench's run_part with the sign-off header of that corner). A part that still stalls is run once more with a 20 ps largest step, and the bench prints stalled_parts. That rerun cost 27.6 minutes of analysis for the 365 ns part against 19 to 23 minutes without the cap, about 1.3 times |
| function | In the clean-clone CI run of commit 7602ba9 the 40 pattern parts and the other benches ran as 43 ngspice processes on 8 cores, and after 62 minutes each tt pattern part had used 11 CPU minutes without ending, against about 6.5 minutes for a part run with a few others beside it (the wake part at tt used 175 s for 80 ns) | Each whole-macro run holds about 400 MB, and 45 of them side by side share the caches and memory bandwidth of 8 cores, so each CPU second does less work | The function and unique parts take one of six machine-wide slots (lock files) before they start ngspice, so at most six run at once and the other benches keep the rest of the cores. Now one slot a core (section 6.1) |
| read | The bitline differential at the amplifiers' enable is 1.07 to 1.29 V at every corner (read bench, CI run of 2026-12-22): the read bitline is fully discharged when the amplifiers fire | The cell reads at 64 uA (ss_cold) to 154 uA (ff_hot) into a bitline of about 30 fF, 2 to 5 V/ns (cellread bench, means of 50 samples), while one delay cell after WLR was sized for the plan's 130 mV | Open. The read access row is met (3.43 ns at ss_cold against 4.0 ns); a shorter development delay would move the stretch row (missed at ss_cold, sf_hot and fs_hot) and the read energy, which the energy row needs |
| strike | The first array strike runs read 0.69 ns for S0 pulled down awake, against 0.90 ns with a 10 ps step | ngspice sets no breakpoint at an EXP source's start, so the solver stepped past the strike and took 35 ps steps through its 5 ps rise at reltol 1e-3 | A PWL source on its own node with corners at the strike starts gives the breakpoints, and the deck runs at reltol 1e-4: 0.901 ns against 0.896 ns at a 10 ps step |
| strike | Retention strikes that shared one transient lifted VSSA 2 to 6 mV each, 22 to 32 mV by the tenth, so later cases started deeper than the settled bias and mirror cases differed by 0.09 ns | In retention only the bias network holds VSSA, against about 5.6 pF of S-node capacitance, and the lift does not decay within a run | Each retention case has its own transient from the settled operating point; the mirror cases are now equal |
| sense | Both slice runs at ff_hot and fs_hot failed at first: DOUT took a random value before the first read | Starting from `uic`, the sequencer's SAE pulsed to VDD at about 0.1 ns, so all eight amplifiers fired and overrode the latches' initial conditions | The latches get no initial condition; each read is judged by its amplifier's output falling after its own enable and by DOUT on the expected rail, and the two reads expect opposite data |
| sense | Starting the slice from its operating point took 214 s against about 60 s | gmin stepping failed and source stepping was slow | The slice starts from `uic` with every cell node set |
| sense | In the clean-clone CI run of 2026-12-24, sample 3 at ss_cold stopped with 'Timestep too small; time = 4.83316e-08, timestep = 1.25e-21: trouble with node "xdrive_clk.net1"', and sign-off voided the corner's sense and commit rows | Not found. The deck, rerun by hand, stops at the same accepted point with KLU, with the sparse solver (which names node "clk") and with `rshunt=1e12`, while the circuit is quiet: the bench's CLK buffer input is low, its internal node at VDD, and the last wordline fell 1 ns before. At that point 45 nodes sit above the 1.08 V supply, all high-impedance internal nodes: the NOR2 PMOS midpoints of the deselected rows at up to 1.37 V, the output registers' internal nodes at up to 1.34 V, and the write drivers' gate nodes at 1.25 V. Their currents are picoamperes, the size of the default current tolerance | The slice deck sets `abstol=1e-13`, which ran that sample to its end (818 time points, 78 s of analysis; a 0.1 ns largest step also did, with 994 points). The other benches keep the default |
| offset | With the search changed to set its input difference by `alter` on two half sources, without a new parse between transients (2026-12-24), the clean-clone CI run's ss_cold samples failed: 'singular matrix: check node n.xlatch.xpko.nsg13_lv_pmos#GP', gmin and source stepping failed and 'Transient op failed, timestep too small', so the search read no vectors; some runs had not ended after 10 minutes. The same change gave the same figures as before at ff_hot on two samples, in 8.1 s against 19.4 s | Without `reset`, each transient's operating point starts from the solution that the previous transient left, with the latch decided, and at -40 C it does not converge from there | Not kept: the search uses alterparam and reset again, which parse the deck anew (about 0.3 s of each 0.36 s transient) and solve each operating point afresh |
| function | With the output latches started by initial conditions instead of a first read, the wake part at ff_hot (CI run of 2026-12-24) had all eight DOUT bits fall to 0 within 0.3 ns of the start, so its first read did not move DOUT; in the same run every pattern part at every corner held its start value until its first access (the unique parts were not checked this way) | Not traced; the part starts in retention, with VSSA and REF held by the bench for 10 ns and the sequencer in reset | The wake part claims only that its reads after the first move DOUT, as before; the bench prints dout_start_wrong, the awake parts' DOUT bits off their start value 0.5 ns before the first access |

### 6.1 CI time

CI's wall time is set by the whole-macro parts. The figures below were measured on 2026-12-23 on the 8-core machine that runs CI (AMD EPYC, 8 MB of L3 shared by the cores), with hand runs of the decks that `signoff sim signoff/simgard.toml function --corner tt` writes, some cut short by their stop time or given one option line more.

- Alone, the first 45 ns of the tt pattern part took 612 time points, 3,069 Newton iterations and 124.5 s of matrix load, which is 40.6 ms an iteration. Four copies side by side took 1.1 to 1.2 times as long; eight side by side were not measured this way.
- A whole tt pattern part (190.5 ns) takes 3,100 to 3,180 time points, a quarter of them rejected, and 5.1 iterations a point. About 108 of the accepted points lie in the first 5 ns of each cycle, while the access moves, and about 24 in the second half. The reset cycle at the start takes 91.
- Solver settings on the 45 ns deck: `itl4` of 25 or 50 and `maxord=3` changed no iteration; `abstol=1e-10 vntol=1e-5` saved 2% of the iterations; `trtol=10` saved 9.5%. On the whole tt part `trtol=10` took 14,518 iterations against 16,129, read every bit right, drew 0.6% less energy from VDDA and moved the DOUT crossings by up to 12.6 ps. It is not used, because a tenth of the function bench does not bring CI to its aim, and the looser step control would apply to every figure of that bench.

| Attempt | Change | Result |
|---|---|---|
| 1 | KLU, four-word function parts, a wake part that checks every cell node instead of reading 32 words, a 64-access unique run, the planted fault on the lone-cell bench | With attempt 2, the landed CI of commit 3bca34f passed in 98 minutes |
| 2 | At most six whole-macro parts at once, through machine-wide slots | In a clean-clone run of the six-slot revision (2026-12-23), signoff ran eight jobs, five of them function corners, and kept 7.6 cores busy; that run was stopped after 37 minutes |
| 3 | One slot a core, and a kit inverter in place of the register on each DOUT pin (30 fewer MOS on each of 8 pins, 5% of the devices) | Clean-clone CI of that revision (2026-12-23): 104 minutes, SIGNOFF FAIL. The pattern parts took 664 to 833 CPU seconds. At sf_hot the part of words 24 to 27 stopped with 'timestep too small' at 36.0 ns on the internal node of the bench's CLK buffer (xdrive_clk.net1); its rerun with a 20 ps largest step read every bit right but took 1,606 CPU seconds with 9,765 points, about twice a part, and ran alone at the end. Sign-off voids a run whose output holds ngspice's stall message, so the function row failed at sf_hot. The register load is back, since the landed deck of commit 3bca34f ran every part without a stall, and with it `signoff sim signoff/simgard.toml function --corner sf_hot` ran every part with no stall and no wrong bit; the slots stay |
| 4 | One slot a core with the register load back, on the sources with the averaged clamp reference, the write driver that holds the high bitline, the wire loads of the drawn pitch, the predecode lines started idle and the wake part's start clamp | Clean-clone CI of commit 4dbb1c0 (2026-12-24): 80 minutes 39 seconds, SIGNOFF OPEN. The pattern parts took 493 to 666 CPU seconds and the function bench 395 CPU minutes in all. No function or unique part stalled |
| 5 | The output latches start from initial conditions instead of a first read that only set DOUT (16 accesses a pattern part instead of 17), and every whole-macro run ends with its last access's cycle instead of 0.5 ns into the next | Clean-clone CI of commit bb37128 (2026-12-24): 59 minutes 44 seconds (printed as 59 min), SIGNOFF FAIL. The pattern parts took 331 to 501 CPU seconds, the function bench 281 CPU minutes and the unique bench 31. The read bench failed at every corner with 'crossing window 47.500..60.000 ns lies outside the run': its window now ends at the run's stop time, which passes the table's last point by a rounding error. The crossing and interpolation now read the last point there; the read bench, rerun alone at every corner after that fix (`signoff sim signoff/simgard.toml read --corner tt,ss_cold,ff_hot,sf_hot,fs_hot -j 5`), gave the same figures as the CI run of attempt 4 (3.6573 ns at ss_cold). The whole CI was not run again after the fix. Every other row passed or stood on the pending list, and dout_start_wrong was 0 at every corner and in the unique bench |

In the run of attempt 3 the whole CI cost about 850 CPU minutes, of which the 40 pattern parts took about 570, which at full use of 8 cores would have been 106 minutes, and the conclusion drawn then was that 75 minutes could not be reached. The run of attempt 4 took 80 minutes 39 seconds with the pattern parts at 493 to 666 CPU seconds instead of 664 to 833, so that conclusion does not hold. The cause of the faster parts was not isolated: the sources of the two runs differ in the decks' start (predecode lines idle, the wake part held for 10 ns), the write driver and the loads. In attempt 4 the function parts ran from the start to minute 79, the last of them a sf_hot pattern part that took its slot late, and the unique bench's four parts from minute 54 to 80, so the last 25 minutes ran with fewer whole-macro parts than cores for part of the time. Starting the unique parts and the long function parts ahead of the short benches is the next step toward 75 minutes; it has not been tried. Attempt 5 took a different road, fewer simulated points, and reached 59 minutes; the pattern parts' CPU time fell by more than their 6% fewer points (331 to 501 s against 493 to 666 s), so the crowding of the machine also changed between the runs, which was not isolated. Hand runs of eight, six and five copies of a cut tt part side by side on this machine (2026-12-24) did about as much work a minute from five copies up, and more than twice the time a run of one alone; `make side-by-side` (scripts/side_by_side.py) makes those runs, but its own table was not recorded in this round, so no figure of them is given here. The 8 MB given above is the L2 of all eight cores together; lscpu on 2026-12-24 gives 1 MB of L2 a core and 32 MB of L3 shared.

## 7. Crossings

Each block's shortest bench was run once at the nine crossings of crossings/crossings.toml, points inside the specification's ranges that no locked corner holds, by `make crossings` (`signoff sim crossings/crossings.toml cellstrike cellread offset decoder column sequencer retention read write --out build/crossings`, run of 2026-12-23 on the sources of commit 7602ba9, schematic, no mismatch). MOS crossings keep the passives of their process's locked corner, and the last three set the passives against the transistors. The table gives the figures that the rows of that configuration judge, and the cell's read current and the clamp's VDDA - VSSA at VDDA as set by the crossing.

| Crossing | Process, supply, temperature, passives | Lone-cell strike, ns | Cell read, uA | Decoder, ns | Column reads | Retention, mV | Read access, ns | Write time, ns | Write pulse ratio |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | ss, 1.08 V, 125 C, wcs | 2.36 | 63.2 | 0.540 | 32 wrong, see below | 953.9 | 3.304 | 0.211 | 1.28 |
| ss_hot_high | ss, 1.32 V, 125 C, wcs | 2.33 | 109.1 | 0.351 | 0 wrong | 1166.1 | 2.155 | 0.144 | 1.13 |
| ff_cold | ff, 1.32 V, -40 C, bcs | 1.28 | 201.7 | 0.225 | 0 wrong | 1252.3 | 1.366 | 0.085 | 1.49 |
| ff_hot_low | ff, 1.08 V, 125 C, bcs | 1.62 | 98.8 | 0.340 | 0 wrong | 879.4 | 2.054 | 0.136 | 1.36 |
| tt_cold | tt, 1.20 V, -40 C, typical | 1.57 | 128.0 | 0.338 | 0 wrong | 1179.6 | 2.057 | 0.125 | 1.51 |
| tt_hot | tt, 1.20 V, 125 C, typical | 1.96 | 106.5 | 0.346 | 0 wrong | 941.2 | 2.113 | 0.142 | 1.26 |
| ff_hot_wcs | ff, 1.32 V, 125 C, wcs | 1.71 | 157.3 | 0.243 | 0 wrong | 934.1 | 1.483 | 0.103 | 1.05 |
| ff_hot_low_wcs | ff, 1.08 V, 125 C, wcs | 1.73 | 98.8 | 0.340 | 0 wrong | 877.1 | 2.054 | 0.138 | 1.17 |
| ss_cold_bcs | ss, 1.08 V, -40 C, bcs | flips, see below | 69.6 | 0.558 | 0 wrong | 1077.1 | 3.472 | 0.201 | 1.76 |

That run judged the retention figure against one 830 mV limit; the configuration now holds the three cold crossings to 920 mV and the others to 840 mV, as the retention rows do, and the figures above meet both. The decoder bench drove no wrong wordline and the sequencer bench found no phase fault at any crossing, and the amplifier's offset without mismatch was within the bisection's 1 mV step at each. Two cases failed.

| Crossing | Failure | Cause | What stands |
|---|---|---|---|
| ss_cold_bcs | The lone-cell strike bench flips the retention cells struck on a lifted S node (S1 in the state Q = 0, S0 in the state Q = 1) | The bench holds VDDA - VSSA at its fixed 0.86 V at every corner, below the 920 mV that the cold retention rows need, and the bcs MIM capacitors are smaller than at the locked ss_cold corner | At that crossing the clamp leaves 1077 mV, and the same bench at 920 mV recovers in 1.47 ns (`signoff sim crossings/crossings.toml cellstrike retention --corner ss_cold_bcs --at vret=0.92`). The cell and its bias hold there, so no change is made; the case stays listed in signoff/pending because the lone-cell row at 0.86 V is missed |
| ss_hot_low | The column block bench reads every bit inverted (32 wrong of 32, bitline differential at its sense enable -137 mV) | The writes before the reads never committed: the high bitline sagged to 0.36 V through the NMOS mux, and the bench's 0.8 ns wordline was shorter than the 0.72 ns that the cell needs there to its S0/S1 crossing, twice over | Mended by the write driver and the crossing's own pulse of section 4.1: the column bench reads no wrong bit at all nine crossings (`signoff sim crossings/crossings.toml column`), and the row commit_ss_hot runs the commit check at that crossing in CI |


## 8. Split wordline, replica column and the energy row

Each row now has two wordlines, WL[2r] on its even columns and WL[2r+1] on its odd ones, so that an access turns on only the eight cells of its own word. The decoder takes the column select into the last stage: each wordline driver's first stage is a NAND2 of the row select and the buffered select line, with the row select on the NMOS nearest the output because it arrives last. SEL0 and SEL1 pass through two inverters inside the decoder before they run 140.8 um up its height, so the sequencer's registers do not see the 32 driver inputs. The logic test of the decoder netlist covers all 32 word addresses and a swapped select line.

SAE is now timed by the replica column. Four replica cells, each with the array cell's two read paths onto RBLR and its storage gates tied to VDDA so that it always reads 0, discharge a replica bitline that carries a real bitline's wire, twelve off cells, the precharge, a write driver held off and a selected read mux. The replica wordline is WLR gated by READ, which the sequencer raises only in a read, so a write leaves RBLR at VDDA. The sequencer's threshold gate is a kit NAND2 of RBLR and the inverted sense flag. READ is armed and neither write nor written, because the write flag clears about one delay cell before armed falls at the end of a write.

The figures below are from `signoff sim signoff/simgard.toml BENCH --corner tt` on commit a4a6601 (schematic) and, for the split wordline alone, on the same sources before the replica column was added, with the delay cell after WLR (a working tree, not committed). The landed figures are from the clean-clone CI of commit bb37128 and the README. The block figures are from the blocks bench (`python3 benches/macro.py blocks`), which gives each block a supply of its own and runs the function bench's part of words 28 to 31, eight writes and eight reads.

| Figure at tt | Landed before | Split wordline | Split wordline and replica |
|---|---|---|---|
| Energy per access, VDD and VDDA (function bench) | 3.61 pJ (2.47, 1.14) | 3.20 pJ (2.53, 0.67) | 3.26 pJ (2.53, 0.73) |
| Read access, worst far-end bit (read bench) | 2.20 ns | 2.196 ns | 2.152 ns |
| Least bitline differential at SAE (read bench) | 1105 mV | 1110 mV | 1054 mV |
| Write pulse ratio (write bench) | not recorded at tt | 1.713 | 1.716 |
| Decoder, WLEN to the far wordline 50% (decoder bench, tt_hot crossing) | 0.346 ns (section 7) | 0.458 ns | unchanged block |
| Decoder energy per access (decoder bench, tt_hot crossing) | not recorded | 0.407 pJ | unchanged block |

| Block, supply | Energy per access at tt | Budget (architecture, section 5.3) |
|---|---|---|
| Sequencer, VDD | 1.269 pJ | 0.55 pJ |
| Decoder with wordlines, VDD | 0.440 pJ | 0.20 pJ with the replica paths |
| Replica column, VDDA | 0.061 pJ | (in the line above) |
| Column periphery, VDD | 0.840 pJ | 0.45 pJ |
| Bitline precharge, VDDA (column) | 0.518 pJ | 0.40 pJ with the cells |
| Cells, VDDA (array) | 0.154 pJ | (in the line above) |
| Retention switch, VDDA | -0.001 pJ | |
| Total | 3.282 pJ | 1.60 pJ |

The split wordline took 0.47 pJ off VDDA. The decoder's select buffers and the NAND2 first stage cost some of it back on VDD and 0.11 ns of decoder delay, because each driver now stacks two NMOS. The sequencer is now the largest share, then the column periphery, and together they hold 2.1 pJ against the 1.0 pJ that the plan gives them. The energy row stays unmet.

| Attempt | Change | Result |
|---|---|---|
| 1 | Split wordline (function bench at tt, schematic) | 3.20 pJ, down from 3.61 pJ; VDDA 0.67 pJ |
| 2 | Replica column timing SAE (function bench at tt, commit a4a6601) | 3.26 pJ: the replica bitline discharges fully in every read (61 fJ), and the read bitlines still swing fully because the wordline falls about 0.36 ns after SAE |

The differential at SAE is not yet in the 100 to 300 mV that the plan aims at. In the replica block bench (benches/replica.sp, schematic) the replica bitline crosses the threshold 128 ps (ff_hot) to 294 ps (ss_cold) after WLR, when the real bitline has moved 323 to 416 mV, because the replica wordline itself lags WLR by 60 to 159 ps behind its NAND and inverter. The threshold gate, the sense flag and the column's SAE driver then take 162 to 347 ps more, while the real bitline moves 2 to 5 V/ns, so the amplifiers see 779 to 983 mV over the five corners. With four, eight or twelve replica cells the crossing moved by only 5 ps at tt, because the replica wordline's rise sets it. Two changes are left: a replica wordline that starts from WLEN gated by READ, ahead of the decoder, and the threshold gate moved beside the column's SAE driver, so that the gate and the SAE wire leave the path. The sense margin subtracts the offset and cell sigmas from whatever differential the amplifiers see, so this costs access time and energy, not margin.

The clean-clone CI of commit 9f2673f (2026-12-24, 91 minutes) ended in SIGNOFF FAIL on three rows, so that commit was not landed. The fixes below were run at the failing corners before the next clean-clone CI.

| Row | Failure | Cause | Fix |
|---|---|---|---|
| function (ff_hot and one more corner), unique_tt | 256 and 192 DOUT bits counted as moved by a write | With `uic` the replica bitline RBLR starts at 0 V, so the sequencer's threshold gate raises SAE at the start of every run, all eight amplifiers fire and every output latch sets to 1 before the first access (dout_start_wrong 24 to 64). The new write check then charges each first write with the bits that differ from the start value | RBLR gets the bitlines' initial condition at VDDA in the macro and slice decks. On commit e468b1a the function bench at ff_hot read every bit right with dout_start_wrong and dout_write_changes at 0, and the unique bench at tt the same (`signoff sim signoff/simgard.toml function --corner ff_hot`, `... unique --corner tt`) |
| hold_leakage | 3.79 nA per bit at ff_hot against 3.0 nA (2.73 nA before) | The replica cells' sources sit on VSS, so in retention their sixteen off cells leak from the precharged RBLR at the full supply, about 270 nA | The replica cells' sources moved to VSSA, as in the array, and the replica wordline driver, the held-off write driver and the read mux moved to VDD, as in the real column, so that only the cells and the precharge draw on VDDA. With the sources alone on VSSA the hold bench gave 2.9943 nA per bit at ff_hot, 0.2% under the row, because the 2 um PMOS of the replica wordline driver and the write driver's PMOS leaked from VDDA; with the loads on VDD it gives 2.7375 nA (`signoff sim signoff/simgard.toml hold --corner ff_hot`, commit e468b1a) |

The clean-clone CI of commit 9febcfc (2026-12-24, 109 minutes on a machine shared with other runs for its first 40 minutes) passed every row above. It ended in SIGNOFF FAIL on one run: sense sample 8 at ss_cold stopped at 1.12 ns with 'Timestep too small' on the output latch of bit 4, so sign-off voided the sense_margin and commit rows.

| Row | Failure | Cause | Fix |
|---|---|---|---|
| sense_margin, commit | One ss_cold sample stalled 1.12 ns into the run | With RBLR precharged from the start, SAE no longer pulses at time zero, so the output latches, left at 0 V on both sides, resolve by mismatch alone and one sample sat there long enough to stall | The slice deck starts every output latch holding 0 with its amplifier precharged, as the whole-macro decks do. With it the sense bench ran all ten samples at ss_cold, sample 8 among them, with no stall and a least sense_margin of 301.8 mV (`signoff sim signoff/simgard.toml sense --corner ss_cold -j 8`). At tt, ff_hot, sf_hot and fs_hot a 15-minute time-out stopped the run with 72 of its 80 runs finished, none of them stalled, least sense_margin 379.1 mV at fs_hot. The next clean-clone CI runs all of them |

## 9. Replica timing repairs, the third energy attempt and CI time

### 9.1 SAE only in a read

The threshold gate is one kit AOI21 (sg13g2_a21oi_2) with RBLR on A1, the inverted sense flag on A2 and READ, inverted by a kit inverter, on B1, so SAE = READ and (not RBLR or sensed). Outside a read SAE is held low whatever RBLR does, so a strike on RBLR in a write cannot fire the amplifiers or end the write through the window gate, and an access that starts with RBLR below the threshold (VDDA rising after VDD) no longer finds SAE already high. The sequencer's logic test holds RBLR low through a read and a write and pulses it low in a write; the landed NAND2 sequencer fails all three cases, and this one passes them. The replica bench strikes RBLR with 30 fC during its write and gives the highest SAE in the write (row replica_strike, at most 0.5 x VDD): 0.0018 to 0.0024 x VDD over the five corners (`signoff sim signoff/simgard.toml replica --corner C`, schematic, commit 0fc76a4).

The sense flag is now clocked by SAE_ROW, the buffered copy of SAE (section 9.2), and the window gate takes SAE_ROW too, because both sit at the sequencer's end of the SAE route. The sequencer's phase bench passes at the ss_hot_low crossing (`signoff sim crossings/crossings.toml sequencer --corner ss_hot_low`, 716 MOS with the buffer). The sense and write flags were also tried as kit latches with reset (sg13g2_dlhrq_1, D tied high, 20 MOS each in place of 32) and taken back out (section 9.7).

### 9.2 The replica path and the wordline fall

The replica column's read cells hang on the replica row's own wordline RWL at its far end, so the decoder's own stages (predecode NAND3, NOR2, the driver's NAND2 and inverter, 96 um of wordline) stand in the replica path and nothing else. RWL still rises in writes, because the sequencer times the write window from WLR, the buffered far end of RWL. The read cells' pull-downs therefore return to a source line SRC, held at VDD outside reads by a kit inverter of READ (sg13g2_inv_4, which sinks the eight cells' read current), and their S-node capacitors have their plates on SRC so that switching SRC draws no charge through them. The twelve, now eight, off cells keep their sources on VSSA as in the array.

Every wordline driver's select input is now a NOR2 of the select line's complement and SAE (dec_selgate, NMOS 3.0 um on SAE so that the select line, 28 fF and sixteen driver inputs, falls in one stage). The replica row's driver takes SAE through an inverter in the same way. A read wordline therefore falls three stages after SAE reaches the decoder, in place of nine. The drivers' PMOS went from 0.6 to 1.2 um and their inverter NMOS from 1.0 to 1.6 um, for a wordline fall of 0.09 ns at tt.

The decoder bench loads WLR with the macro's 28.16 fF and RWL with the eight read cells' 32 access gates, and prints the replica wordline's lag behind the far wordline at 50%. RWL leads the far wordline by up to 55 ps at ss_cold and trails it by at most 12 ps at ff_hot, because it carries no predecode wire of its own beyond REPL_N's 28.16 fF. The decoder bench has no row, so CI does not run it; the figures below are from `signoff sim signoff/simgard.toml decoder --corner C` on the sources of commit 0fc76a4 (schematic).

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| WLEN to the far wordline at 50%, ns | 0.455 | 0.749 | 0.326 | 0.565 | 0.585 |
| SAE to the far wordline's fall at 50%, ns | 0.247 | 0.380 | 0.185 | 0.309 | 0.309 |
| Replica wordline behind the far wordline at 50%, ps | -27 to 4 | -55 to -9 | -13 to 12 | -33 to 10 | -34 to 8 |
| Wrong wordlines above VDD/2 | 0 | 0 | 0 | 0 | 0 |

### 9.3 Differential at SAE

The read bitlines fall at 1.4 to 3.1 V/ns at SAE (replica bench, bl_slope_v_per_ns), so 150 to 300 mV at SAE needs SAE within about 60 to 120 ps of the bitline's first move at tt. Four attempts were made; none reaches it.

| Attempt | Change | Differential at SAE, least at tt | Where the time goes at tt |
|---|---|---|---|
| Landed (clean-clone CI of 4a384df) | NAND2 threshold gate, WLR gated by READ drives the replica wordline | 1054 mV (803 to 1057 mV over the corners) | replica wordline behind its NAND and inverter, gate and wire to SAE |
| 1 | AOI21 threshold gate, four read cells on the replica row's wordline, SAE-gated select lines (read bench, commit b5b8ca2) | 1071.5 mV | RWL 50% to the threshold 147 ps, AOI21 210 ps, column SAE driver 176 ps (replica bench) |
| 2 | Eight read cells, a full row's gate load (replica bench, working tree) | 1033 mV (replica bench) | threshold 86 ps, AOI21 184 ps into the 96 um SAE wire and three select-gate inputs, driver 174 ps |
| 3 | The AOI21 drives only the column's SAE driver and a kit buffer (SAE_ROW) that drives the wire back to the decoder (read bench, commit 0fc76a4) | 663 mV (502 to 663 mV over the corners) | threshold 86 ps, AOI21 109 ps, driver 134 ps |

The last attempt leaves about 330 ps from RWL at 50% to the amplifiers' enable at tt, 240 ps of it in the AOI21 and the column's two-stage SAE driver, which drives eight StrongARM tails and 19.2 fF of wire. Three stages into about 100 fF cannot take much less than 150 ps at tt, so the differential cannot fall to 300 mV while SAE passes through a READ-gated kit threshold gate and a driver of this load, however many replica cells there are; more than eight would also make RWL heavier than the row it stands for. The differential stays at 500 to 660 mV, well above the 150 mV that the sense margin needs (sense_margin at tt least 302.9 mV over 10 samples, `signoff sim signoff/simgard.toml sense --corner tt` on commit 0db652e), and the read bitlines still swing by 0.86 to 1.07 V, because the wordline falls 0.18 to 0.37 ns after SAE (three decoder stages behind SAE_ROW's buffer and wire). The read access fell with the earlier SAE, to 3.196 ns at ss_cold (`signoff sim signoff/simgard.toml read --corner ss_cold`, commit 0db652e), under the 3.2 ns that the plan aims at for the front end; the front end itself was not changed, and CLK to the far wordline takes 2.31 ns of it (CLK to PCH_N through the access clock gate and start register, the settle delay cell, the wordline gate and WLEN buffer, and the decoder's 0.75 ns).

### 9.4 Energy, third attempt

The blocks bench now splits the sequencer's and the column periphery's VDD by group. Every stage of a cell on VDD (MOS joined through their channels) gets a meter of its own and counts with the group of the block net that it drives; a register's inner stages count with its output's register group, and any other inner stage with the stage it feeds. A stage on a net that no group names, or a group total that misses its block's supply by more than 1%, stops the bench. The split below was taken before any cut, on commit 1abf4fa (`signoff sim signoff/simgard.toml blocks --corner tt`, schematic, the function bench's part of words 28 to 31), where the blocks add up to 3.457 pJ per access.

| Block, supply | pJ per access at tt | | Sequencer VDD group | pJ | | Column VDD group | pJ |
|---|---|---|---|---|---|---|---|
| Sequencer, VDD | 1.304 | | PCH_N line and driver | 0.157 | | Write drivers | 0.255 |
| Decoder, VDD | 0.588 | | Phase gates | 0.149 | | Amplifiers | 0.234 |
| Column periphery, VDD | 0.841 | | Data registers | 0.136 | | Output latches | 0.121 |
| Column periphery, VDDA | 0.511 | | Start registers | 0.134 | | SAE driver | 0.104 |
| Array, VDDA | 0.155 | | Address registers | 0.132 | | Write enable | 0.095 |
| Replica column, VDD and VDDA | 0.014 and 0.043 | | WLEN line and driver | 0.120 | | Select lines | 0.032 |
| Retention switch, VDDA | 0.001 | | Clock gates | 0.113 | | | |
| | | | Flag registers | 0.107 | | | |
| | | | Delay cells | 0.064 | | | |
| | | | SAE, WDEN, READ, select, address and data lines | 0.209 | | | |

The split does not bear out the plan's reading that the sequencer's lines dominate: its registers and clock gates take 0.62 pJ, 48% of its share, its lines 0.47 pJ and its phase gates and delay cells 0.21 pJ. Halving every line would leave the sequencer at 1.07 pJ, against its 0.55 pJ budget. In the column the write drivers draw part of each written cell's S-node charge from VDD through the bitline they hold high, so part of the VDDA floor of Section 5.3 lands on VDD.

The budget of Section 5.3 (DR45) is 1.80 pJ: the VDDA line has a floor of about 0.45 pJ before any read swing (a write's eight full-swing bitlines, 0.23 pJ averaged; the flipped cells' S-node capacitors, 0.154 pJ; the replica bitline), so each VDD line must fall under half of its landed figure. The landed VDD lines (function bench, clean-clone CI of 4a384df) add up to 2.53 pJ; at half of each, 1.27 pJ, with the VDDA line at its 0.55 pJ budget, the total is 1.82 pJ. In the split above the VDDA line is at 0.71 pJ, 0.16 pJ over its budget, because the read bitlines still swing by 0.9 to 1.1 V (section 9.3), and the VDD lines are at 2.75 pJ. The row cannot be met by trimming drives: it needs a sequencer with a fraction of its registers, a column periphery with fewer nodes that toggle in a write, and a read wordline that falls within tens of picoseconds of the bitlines' first move.

| Attempt | Change | Energy at tt (function bench, schematic) |
|---|---|---|
| 1 | Split wordline | 3.20 pJ, from 3.61 pJ |
| 2 | Replica column timing SAE (commit a4a6601) | 3.26 pJ |
| 3 | SAE only in a read, replica cells on the replica row, SAE-gated select lines, eight read cells and the SAE_ROW buffer, the sense and write flags as kit latches (clean-clone CI of commit 727f206) | 3.398 pJ (VDD 2.707, VDDA 0.691) |

The third attempt cut where the split pointed and the timing allowed: the two set and clear flags that change in every access became latches (0.107 pJ for all four flag registers before), and the read wordline now falls three decoder stages after SAE_ROW. It also added the decoder's select gates, which now toggle in every read, and the SAE_ROW buffer and route, so the energy rose from 3.26 pJ. The latches were then taken out again (section 9.7); without them the function bench gives 3.456 pJ at tt (VDD 2.766, VDDA 0.690, clean-clone CI of 9e98861). The row stays unmet and listed with these figures.

### 9.5 CI time

The clean-clone CI of commit 4a384df took 77 minutes on 8 cores, 607 CPU minutes, 370 of them in the function bench. The cut was sought first in MOS, then in solver settings, without cutting a sample or a row. `python3 scripts/mos_count.py` counts the function bench's deck: before the cut it held 5,138 MOS, 4,810 in the macro (array 3,072, sequencer 712, column 526, decoder 370, replica column 108, retention switch 22) and 328 in the bench (18 input buffers, 8 DOUT load registers). Three cuts were made:

- Each DOUT load is the kit register's input NAND, its four devices copied from the kit netlist, in place of the whole 32-device register, whose other devices sit idle with the clock held (224 MOS fewer). Side by side at tt with the whole register, one function part moved no DOUT crossing by more than 0.1 ps and its energy by 0.0001 pJ, and took 2.8% less CPU; at ss_cold the crossings moved by up to 2.6 ps.
- dec_rload is gone from the decoder (16 MOS fewer); the replica column gained four read cells' gate load in its place.

`python3 scripts/side_by_side.py settings` runs one whole function part (pattern0, 180 ns, 64 DOUT crossings) under several solver settings at tt and ss_cold, two at a time, and prints time points, Newton iterations, rejected points, CPU seconds and every DOUT crossing against the reference setting (method=gear reltol=1e-3 klu, trtol 7, largest step 1 ns). On commit b5b8ca2:

| Setting | Corner | Iterations | Largest DOUT move | Read bits changed | Energy move |
|---|---|---|---|---|---|
| trtol=10 | tt, ss_cold | -7.4%, -7.3% | 16.2 ps, 54.8 ps | 0 | 0.0023, 0.0032 pJ |
| abstol=1e-10 vntol=1e-5 | tt, ss_cold | -2.1%, -2.6% | 0.3 ps, 2.3 ps | 0 | 0.0003, 0.0005 pJ |
| reltol=2e-3 | tt, ss_cold | -21.2%, -14.3% | 33.9 ps, 57.4 ps | 0 | 0.0075, 0.0104 pJ |
| largest step 5 ns | tt, ss_cold | -0.7%, -0.3% | 0.2 ps, 6.7 ps | 0 | 0.0003 pJ |

No setting holds every DOUT crossing to the read bench's printed 0.1 ps at both corners, so the solver settings stay as they were. CPU seconds moved by about 15% between runs of the same deck with the load of other runs on the machine, so iterations are the figure to compare. On commit caca574 the same part took 14,628 iterations at tt (15,149 on b5b8ca2) and 418 CPU seconds (534 on b5b8ca2, on a machine with more other load), `python3 scripts/side_by_side.py settings /work/runs/part_now --corners tt --setting "reference=method=gear reltol=1e-3 klu" --setting "tmax5=method=gear reltol=1e-3 klu tmax=5n"`.

### 9.6 Floorplan of the step capacitors and the replica column

The retention switch's four 1.6 pF MIM capacitors from VSSA to VDDA take about 4,100 um2, 30% of the array's 13,500 um2. MIM sits between Metal5 and TopMetal1, above the metals that the periphery wires in, so the drawn floorplan puts two of them over the column periphery (the array's width, 97 um, by about 25 um) and two over the row decoder (the array's height, 141 um, by about 15 um), each over a solid Metal5 plate on VDDA with VSSA on TopMetal1. Beside the array they would have added a third of its area; over the periphery they add none, at the cost of keeping Metal5 and TopMetal1 out of the periphery's own wiring.

The replica column is drawn beside the array as a seventeenth column at its far end from the decoder, on the cell pitch (6.0 um by 8.8 um), with the sixteen replica cells in the sixteen rows so that RBLR runs the array's height (140.8 um) and extracts with a real bitline's wire and junctions. Its eight read cells take the eight rows nearest the column periphery, and the replica row's wordline RWL runs from the decoder along the column periphery's edge of the array and up the replica column over those eight cells. The threshold gate, the SAE_ROW buffer and the column's SAE driver sit at the replica column's foot. The replica column's own 28.16 fF of bitline wire then comes out of blocks/replica.sp, as the array's do from blocks/array.sp, once the array is extracted.

### 9.7 Failures on the way

| Bench | Failure | Cause | Fix |
|---|---|---|---|
| replica at ss_cold | The threshold sweep's operating point failed ('trouble with node vssa'), so the bench printed no threshold and no row value | The DC sweep starts with no stored states, and with the SAE_ROW buffer added the Newton steps no longer found the sixteen bistable cells' solution at -40 C; `.nodeset` on the cells' nodes made the transient's operating point fail too | `rshunt=1e12` in the bench's options, about 1 pA a node; the sweep converges at every corner and the figures at tt moved by under 0.1% (`signoff sim signoff/simgard.toml replica --corner C`, commit 0fc76a4) |
| decoder at ss_cold | wl_high_v read 0.272 V | With SAE at 3.2 ns the 0.25 ns window before it still held the far wordline's rise at ss_cold (WLEN to the far wordline 0.749 ns) | SAE at 3.4 ns in the bench's reads; wl_high_v 1.0655 V at ss_cold |
| function at sf_hot, sense at sf_hot | One function part (pattern3, at 116.4 ns) and one slice sample (sample 7, at 26.5 ns) stopped with 'timestep too small' in the clean-clone CI of commit 727f206, which ended in SIGNOFF FAIL on the function, sense_margin and commit rows; every other row passed, in 65 minutes | The sense and write flags as kit latches (sg13g2_dlhrq_1). Both stops come about 1.4 ns after the falling clock edge after a write, as the start registers' reset is released, and the solver named the clock buffer's nodes. The slice sample with the two latches put back to edge registers, and nothing else changed, ran through with no stop; `.option rshunt=1e12` let the slice sample through but not the function part | The flags are edge registers again (git revert of commit 0db652e); the function part at sf_hot was run again by hand with them (the CI run's pattern3 deck at sf_hot with the two flags as edge registers, ngspice by hand: no stop, 13,790 iterations) |
| sense at ss MOS, 1.08 V, 125 C | Sample 10 of commit_ss_hot stopped with 'timestep too small' at 28.4 ns in the clean-clone CI of commit 9e98861 (72 minutes), with the flags as edge registers, so sign-off voided the row; every other row passed | The same quiet stretch after a write as the sf_hot sample above, so the latches were not its only trigger | The slice deck carries `.option rshunt=1e12`, 1 pA a volt on every node; with it the CI's deck of that sample ran through by hand (4,001 iterations). The sense bench at tt and ss_cold was run again with it on commit d3f31ec (`signoff sim signoff/simgard.toml sense --corner tt`, and `ss_cold`): all 40 runs finished, least sense_margin 229.9 mV at ss_cold (232.8 mV without the shunt; of the 21 samples compared with that CI, 17 moved by under 0.05 mV and four by 0.45 to 6.0 mV), no failed write, sample 10 at 125 C 253.3 mV. The late-VDDA bench, which writes the slice deck too, gave 0 hung accesses and 0 wrong bits at tt and ss_cold with it. The clean-clone CI of commit 48ec2fb (108 minutes, SIGNOFF OPEN) then ran all 60 sense runs and both late-VDDA corners with it to the end: no failed write, least sense_margin 229.9 mV at ss_cold, least margin at 125 C 246.4 mV |
| blocks at tt | Stopped at its 25-minute limit with about 23 CPU minutes spent, where the same bench had taken 10.4 CPU minutes a few commits before | Not found; the run shared the machine with about twelve others, and the metered deck carries a supply source on every stage | The blocks bench gets 45 minutes; it is not a row of CI |
