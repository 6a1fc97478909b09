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

## 2. Hold leakage is out of reach on sg13_lv

An sg13_lv NMOS leaks more with a longer gate on this kit. At ff_hot with 1.32 V across it, a 0.15 um wide NMOS leaks 2.2 nA at 0.13 um length, 4.9 nA at 0.18 um and 18.7 nA at 0.5 um, while a PMOS of the same width falls from 2.8 nA to 0.5 nA. Longer gates are therefore a lever for the PMOS only. In either state four NMOS of the cell are off with the full supply across them (N2, N3, N6 and N8 in the state Q = 0), so even at minimum size the NMOS alone leak about 8.8 nA per bit against the 3 nA hold leakage row of the specification. The row stays in the pending list with the figure of the chosen cell (28.3 nA) until a different lever is found, such as a lower array supply in hold, which the specification does not provide.
