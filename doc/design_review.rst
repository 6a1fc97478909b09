=====================
Simgard design review
=====================

The plan was read against the specification and the locked rows, with no simulation, and each fault below was fixed in the plan. The table gives the failing case, its severity, the fix and the test or run that covers it. A run named here that does not exist yet is marked as not built.

+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| ID   | Severity | Failing case                               | Fix                                        | Test or run                                   |
+======+==========+============================================+============================================+===============================================+
| DR1  | critical | A strike lifts the S node that holds 0;    | Wide S-latch NMOS clamp, sized from        | Lone-cell strikes at tt, sf_hot and ff_hot    |
|      |          | with a narrow clamp the cell flips.        | lone-cell strikes and leakage first.       | (design notes, section 1); array strike bench |
|      |          |                                            |                                            | not built                                     |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR2  | critical | SAE timed from WLEN arrives with the far   | Replica wordline returns WLR; SAE and the  | Sense and read benches, not built             |
|      |          | wordline, leaving no development time.     | write pulse are timed from WLR.            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR3  | critical | The stock flow removes the delay cells.    | Delay cells held dont_touch; the routed    | Flow bench, not built                         |
|      |          |                                            | netlist is the simulated view.             |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR4  | major    | The 128-access function run passes the     | Time measured on an 8-access run at        | Not built                                     |
|      |          | default run limit.                         | ss_cold before the bench is fixed.         |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR5  | major    | Register and bitline energy exceed 2 pJ.   | Enabled-write capture, read wordline ends  | Function bench energy, not built              |
|      |          |                                            | at SAE, bench supplies kept apart.         |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR6  | major    | Half the checkerboard reads in address     | Read order 0, 1, 3, 2, 4, 5, 7, 6 so every | Unit test of the read order, not built        |
|      |          | order expect the value DOUT holds.         | read moves DOUT.                           |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR7  | major    | Zero-delay kit delay cells hide the phase  | Icarus with -gspecify and an SDF from      | Sequencer bench, not built                    |
|      |          | order in Icarus.                           | OpenSTA.                                   |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR8  | major    | A lone drawn cell leaves the tiled lines   | The drawn block is the whole 16 x 16       | Not built                                     |
|      |          | unextracted.                               | array.                                     |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR9  | minor    | The read budget counted the decoder twice. | Budget recounted from the slow Liberty.    | Read bench at ss_cold and sf_hot, not built   |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR10 | minor    | A cell fault on a row that fails anyway    | The fault becomes an S-latch NMOS at the   | Planted fault, not built                      |
|      |          | cannot turn a pass into a fail.            | access width, planted once the row passes. |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
