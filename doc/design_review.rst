=====================
Simgard design review
=====================

The plan was read against the specification and the locked rows, with no simulation, and each fault below was fixed in the plan. DR11 to DR21 come from a second reading after the first cell runs, which also used lone-device operating points and lone-cell probes. DR22 to DR31 come from a third reading of the landed macro and its benches, DR32 to DR36 from a fourth, and DR37 to DR46 from a fifth and a sixth, which read the split wordline and the replica column with one replica run at sf_hot and the bit slice's waveform at tt, and corrected three of the fifth reading's fixes. DR47 and DR48 come from a seventh reading, of the README's ports table and results against the specification's supply range and hold row. The table gives the failing case, its severity, the fix and the test or run that covers it. A run named here that does not exist yet is marked as not built.

+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| ID   | Severity | Failing case                               | Fix                                        | Test or run                                   |
+======+==========+============================================+============================================+===============================================+
| DR1  | critical | A strike lifts the S node that holds 0;    | Wide S-latch NMOS clamp, sized from        | Array strike bench (row seu_recovery), 20     |
|      |          | with a narrow clamp the cell flips.        | lone-cell strikes and leakage first.       | cases at every corner, awake and in the       |
|      |          |                                            |                                            | settled retention state; lone-cell strike     |
|      |          |                                            |                                            | bench (row cell_recovery)                     |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR2  | critical | SAE timed from WLEN arrives with the far   | Replica wordline returns WLR; SAE and the  | Read bench prints the bitline differential at |
|      |          | wordline, leaving no development time.     | write pulse are timed from WLR.            | the amplifier's enable (over 1 V at every     |
|      |          |                                            |                                            | corner); sense bench (row sense_margin) under |
|      |          |                                            |                                            | mismatch at every corner                      |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR3  | critical | The stock flow removes the delay cells.    | Delay cells held dont_touch; the routed    | Flow bench, not built                         |
|      |          |                                            | netlist is the simulated view.             |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR4  | major    | The 128-access function run passes the     | Time measured on an 8-access run at        | Function bench CPU time, recorded in the      |
|      |          | default run limit.                         | ss_cold before the bench is fixed.         | README, section 5                             |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR5  | major    | Register and bitline energy exceed 2 pJ.   | Enabled-write capture, read wordline ends  | Function bench, energy per supply             |
|      |          |                                            | at SAE, bench supplies kept apart.         |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR6  | major    | Half the checkerboard reads in address     | Read order 0, 1, 3, 2, 4, 5, 7, 6 so every | Function bench; unit test of the read order   |
|      |          | order expect the value DOUT holds.         | read moves DOUT.                           |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR7  | major    | Zero-delay kit delay cells hide the phase  | Icarus with -gspecify and an SDF from      | Sequencer bench, not built                    |
|      |          | order in Icarus.                           | OpenSTA.                                   |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR8  | major    | A lone drawn cell leaves the tiled lines   | The drawn block is the whole 16 x 16       | Not built                                     |
|      |          | unextracted.                               | array.                                     |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR9  | minor    | The read budget counted the decoder twice. | Budget recounted from the slow Liberty.    | Read bench at every corner (row read_access;  |
|      |          |                                            |                                            | stretch row printed)                          |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR10 | minor    | A cell fault on a row that fails anyway    | The fault becomes an S-latch NMOS at       | Planted fault slatch_at_minimum_width         |
|      |          | cannot turn a pass into a fail.            | minimum width, planted once the row        | (signoff faults check): with N1 and N2 at     |
|      |          |                                            | passes.                                    | 0.15 um the lone-cell strike bench flips two  |
|      |          |                                            |                                            | of its twenty cells at every corner, so       |
|      |          |                                            |                                            | cell_recovery fails                           |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR11 | major    | Strikes on the S0 and S1 drains together   | Sensitive pairs derived from the strike    | Spacing bench on the drawn cell, not built    |
|      |          | flip the cell for good, and the spacing    | polarities, S0-S1 among them.              |                                               |
|      |          | rows measured only Q-side to S-side pairs. |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR12 | major    | All checkerboard words are 0x00 or 0xFF,   | A unique-data run: 32 different bytes,     | Unique bench (row unique_tt); decoder logic   |
|      |          | so aliased rows or swapped data bits pass  | each data bit with its own sequence.       | test over all 16 addresses; column wiring     |
|      |          | every read.                                |                                            | test                                          |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR13 | major    | Ten samples cannot see a three-sigma       | margin_mv subtracts six offset sigmas; an  | Sense bench (row sense_margin) subtracts six  |
|      |          | amplifier offset, so about 2% of macros    | offset row holds the sigma to 15 mV.       | measured offset sigmas; offset bench (row     |
|      |          | could misread.                             |                                            | offset, 50 samples, every corner)             |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR14 | major    | A write pulse sized from the Q/QB crossing | Write pulse twice the slower of the Q/QB   | Write bench (row write_pulse: WL pulse over   |
|      |          | can end while S0 still holds the old       | and S0/S1 crossings; a commit bench under  | twice the slower crossing, every corner);     |
|      |          | value, and the cell undoes the write.      | mismatch.                                  | sense bench's write check under mismatch (row |
|      |          |                                            |                                            | commit)                                       |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR15 | critical | The first-cut cell leaks 28.3 nA per bit   | Retention mode: NMOS sources on VSSA,      | Hold bench on the whole macro in the settled  |
|      |          | at ff_hot against 3 nA, and sizing alone   | footer and bias, MIM on the S nodes.       | retention state (row hold_leakage); cell hold |
|      |          | cannot fix it.                             |                                            | row (cell_hold); retention row                |
|      |          |                                            |                                            | (retention_voltage)                           |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR16 | critical | Bitlines leak through one off device each, | Two off devices per bitline while WDEN is  | Hold bench: VDDA current of the whole macro,  |
|      |          | and a wide footer's own off current holds  | low; footer off current checked at the     | column circuits included, with VSSA printed;  |
|      |          | VSSA down.                                 | bias.                                      | column block bench (off stack 0.16 nA a       |
|      |          |                                            |                                            | slice)                                        |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR17 | major    | Ten samples see about the -2 sigma cell,   | margin_mv also subtracts 3.5 cell sigmas;  | Sense bench with the footer carrying all 16   |
|      |          | not the weakest of 256, and the slice had  | a cell read current row; footer in the     | columns' read current (row sense_margin);     |
|      |          | no footer.                                 | slice.                                     | cellread bench (row cellread, 50 samples,     |
|      |          |                                            |                                            | every corner)                                 |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR18 | critical | Enough MIM to replace clamp width makes a  | S-node capacitance capped by that          | Lone-cell strike bench (cell_recovery row)    |
|      |          | 1-to-0 S-node strike too slow to recover   | recovery; P3, P4 sized apart; chosen       | and design notes, section 3                   |
|      |          | at fs_hot.                                 | together from lone-cell strikes.           |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR19 | major    | VSSA settles over microseconds, so no      | Benches start in the settled retention     | Function bench wake part, every corner; hold  |
|      |          | short transient ever reads data held in    | state from the operating point and check   | and strike benches start in the settled       |
|      |          | retention.                                 | it.                                        | retention state and check it; retention bench |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR20 | major    | Chained quarters save no time, and         | Independent parts, each from initial       | Function and unique benches                   |
|      |          | unchained ones that start from the         | states holding the opposite data.          | (benches/macro.py) and their pattern tests    |
|      |          | intended data hide a failed write.         |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR21 | critical | A bias deep enough for 3 nA at ff_hot      | Bias set so that VDDA - VSSA stays at or   | Retention row (at least 830 mV at every       |
|      |          | flips the cell at the 1.08 V corners.      | above the cell's least retention voltage.  | corner); array strike bench in the settled    |
|      |          |                                            |                                            | retention state at every corner; lone-cell    |
|      |          |                                            |                                            | strike bench in retention                     |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR22 | critical | The resistor bias sets VSSA from the       | A VSSA clamp referenced to VDDA: a PMOS    | Retention bench at VDDA 1.08 V and 1.32 V at  |
|      |          | array's leakage, not from VDDA: at ff MOS, | diode stack biased by an off PMOS sets     | every corner (rows retention_voltage and      |
|      |          | 125 C and VDDA 1.08 V the cell keeps 689   | REF, a 40 um PMOS clamp follows it, and a  | retention_voltage_hot); hold bench (row       |
|      |          | mV against its least retention voltage,    | 2.7 Mohm rhigh bleed holds VSSA when the   | hold_leakage); crossings ff_hot_low and       |
|      |          | and no locked corner holds that point.     | array barely leaks.                        | ff_hot_low_wcs (make crossings)               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR23 | major    | The cell's retention margin was shown on a | Lone-cell retention strikes under 20       | Lone-cell retention strike bench (rows        |
|      |          | nominal cell only, and the failure is a    | mismatch samples; each retention row's     | cell_recovery_retention_mismatch at ss_cold   |
|      |          | cliff that recovery time does not          | limit is the least voltage at which its    | and cell_recovery_retention_mismatch_hot at   |
|      |          | foretell.                                  | group of samples recovers within 2.5 ns    | sf_hot and fs_hot)                            |
|      |          |                                            | (920 mV cold, 840 mV hot).                 |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR24 | major    | SAE is timed by a delay chain after WLR,   | Replica bitline with k replica cells, the  | Replica column of four cells built            |
|      |          | so the bitlines are fully discharged when  | wordline falling at SAE, and a shorter     | (benches/replica.sp at every corner); the     |
|      |          | the amplifiers fire (1.07 to 1.29 V at     | front end.                                 | read bench prints the differential at SAE,    |
|      |          | every corner).                             |                                            | still 779 to 983 mV in the replica bench      |
|      |          |                                            |                                            | (design notes, section 8); front end not      |
|      |          |                                            |                                            | shortened yet                                 |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR25 | major    | Energy 2.92 pJ at tt against 2.0 pJ.       | Split wordline, replica timing and the     | Function bench prints the VDD and VDDA shares |
|      |          |                                            | block budget of the plan.                  | (row energy, listed); blocks bench gives each |
|      |          |                                            |                                            | block's share at tt (design notes, section    |
|      |          |                                            |                                            | 8). Not met                                   |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR26 | critical | CI took 89 to 120 minutes on 8 cores       | KLU; function parts of four words; a wake  | CI wall time printed at the end of every run; |
|      |          | against its 120-minute limit, most of it   | part that reads the far-end words and      | CPU table in the README, section 5. Not met:  |
|      |          | in the function bench.                     | checks every cell node; a 64-access unique | 80 minutes 39 seconds in the clean-clone CI   |
|      |          |                                            | run; the S-latch fault on the lone-cell    | of commit 4dbb1c0 against 75 (design notes,   |
|      |          |                                            | strike row; whole-macro parts limited to   | section 6.1)                                  |
|      |          |                                            | one a core. A stalled part's rerun cannot  |                                               |
|      |          |                                            | pass sign-off, which voids a run that      |                                               |
|      |          |                                            | printed a stall.                           |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR27 | major    | The estimated wire loads assume an 80 um   | Loads redone from the drawn pitch.         | Loads from the 6.0 by 8.8 um pitch (DR36);    |
|      |          | array, but the MIM capacitors make it      |                                            | the extracted loads are not built yet         |
|      |          | about 97 um by 141 um.                     |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR28 | major    | With one wordline a row, reads swing all   | Two wordlines a row, by column parity.     | Decoder logic test over all 32 word addresses |
|      |          | sixteen bitlines and writes leave eight    |                                            | (tests/test_decoder.py); array netlist test   |
|      |          | half-selected columns.                     |                                            | of eight cells a wordline; function bench     |
|      |          |                                            |                                            | VDDA energy; write bench                      |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR29 | major    | A replica discharged in a write fires SAE  | The replica cells see WLR on reads only.   | Function bench counts every DOUT bit that a   |
|      |          | while the precharge restores it, and DOUT  |                                            | write moves (dout_write_changes, in the       |
|      |          | changes outside a read.                    |                                            | function row's errors); replica bench shows   |
|      |          |                                            |                                            | RBLR held through a write                     |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR30 | major    | No passive bias referenced to VDDA gives   | The clamp of DR22, with its own loop-gain  | Clamp loop-gain bench (row                    |
|      |          | VSSA the slope that the hold and retention | and start-up rows.                         | clamp_phase_margin, every corner); clamp      |
|      |          | rows need together.                        |                                            | start-up bench (row clamp_startup, every      |
|      |          |                                            |                                            | corner); hold bench                           |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR31 | major    | The MIM landing rules make the cell about  | MIM landings drawn first.                  | Not built (the array is not drawn)            |
|      |          | 50 um2, and a 4.4 um by 8.8 um cell fails  |                                            |                                               |
|      |          | DRC.                                       |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR32 | critical | The clamp's reference repeats the          | Four copies of the diode stack and its     | Row retention_voltage_mismatch_hot (20        |
|      |          | threshold mismatch of one small bias PMOS  | bias in parallel, a 96/0.5 um clamp. A     | samples at ff_hot, sf_hot and fs_hot, 1.08    |
|      |          | in each of its three diodes, so VDDA -     | regulator with an error amplifier was      | V): least 847.4 mV; hold bench 2.725 nA per   |
|      |          | VSSA spreads by 5.6 to 10.3 mV sigma at    | estimated and not built (design notes,     | bit; retention bench at ff_hot, 1.32 V, 20    |
|      |          | 1.08 V and a macro in ten falls below the  | section 3.3).                              | samples, worst 2.969 nA per bit               |
|      |          | hot retention row at fs_hot.               |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR33 | major    | After power-up Cref holds REF near VDDA    | Two stacked NMOS hold REF at VSS while     | regstart from a 1 us VDDA ramp, every switch  |
|      |          | and only leakage discharges it, so         | awake.                                     | node from zero (row clamp_startup, least 12.8 |
|      |          | retention entered in the first tens of     |                                            | us to 42.6 us); rows                          |
|      |          | microseconds finds the clamp off.          |                                            | startup_retention_voltage and                 |
|      |          |                                            |                                            | startup_retention_voltage_hot                 |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR34 | major    | The clamp is a follower with no gain       | The switch stays a follower, so the loop   | regloop at 1.08 V, 1.32 V and the corner's    |
|      |          | stage, so its loop run cannot fail, and    | run still measures a loop with no gain     | supply (row clamp_phase_margin, least 147.8   |
|      |          | the start-up figure at ss_cold read 0 us.  | stage. Four 1.6 pF MIM from VSSA to VDDA   | deg); regstep, 100 mV in 1 ns both ways (rows |
|      |          |                                            | carry fast supply steps; the start-up band | step_retention_voltage,                       |
|      |          |                                            | is narrowed where the start lies inside    | step_retention_voltage_hot, step_ringing)     |
|      |          |                                            | it.                                        |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR35 | major    | At ss MOS, 1.08 V, 125 C the bitline that  | A 2 um PMOS pull-up on each write node and | Write bench (high bitline at least 921 mV at  |
|      |          | the write holds high sags to 0.36 V        | a 2 um PMOS beside each mux NMOS; the      | every corner); column bench at the nine       |
|      |          | through the NMOS mux, and the column bench | column bench takes the sequencer's pulse   | crossings (no wrong bit); row commit_ss_hot   |
|      |          | reads every bit inverted.                  | at its crossing.                           | (sense bench at ss_cold and 125 C); row       |
|      |          |                                            |                                            | write_pulse                                   |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR36 | major    | The wire loads assumed a 5 um by 5 um cell | Loads derived from the 6.0 by 8.8 um pitch | read, write, sense and function rows on the   |
|      |          | and 80 um lines, while the MIM landings    | in the array generator, the periphery, the | new loads (design notes, section 5.1);        |
|      |          | make the cell about 6.0 um by 8.8 um.      | sense bench's reduced array and the block  | tests/test_array.py ties each load to the     |
|      |          |                                            | benches.                                   | pitch                                         |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR37 | major    | The threshold gate was a NAND2 of RBLR and | One kit AOI21, SAE = READ and (not RBLR or | Replica bench with a 30 fC strike on RBLR in  |
|      |          | the inverted sense flag, so SAE followed   | sensed), with READ inverted on its single  | a write (row replica_strike, every corner);   |
|      |          | RBLR at any time: about 28 fC on RBLR in a | input (DR43).                              | late-VDDA bench (rows late_vdda_hangs and     |
|      |          | write fired SAE and ended the write early, |                                            | late_vdda_reads, tt and ss_cold); sequencer   |
|      |          | and an access that started with RBLR low   |                                            | logic test with RBLR held low in a read and a |
|      |          | (VDDA after VDD) found SAE high and hung   |                                            | write and pulsed low in a write               |
|      |          | the sequencer.                             |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR38 | major    | The replica wordline's load cells carried  | The replica column's eight read cells are  | Decoder bench prints the replica wordline's   |
|      |          | 52% of a split row's access gate area, and | the replica row's load, a split row's 32   | lag behind the far wordline (rwl_lag_min_ns,  |
|      |          | the decoder bench loaded WLR with 4.8 fF   | access gates; dec_rload is gone; the       | rwl_lag_max_ns) at every corner;              |
|      |          | where the macro has 28.16 fF.              | decoder bench loads WLR with 28.16 fF and  | tests/test_replica.py checks the gate count   |
|      |          |                                            | RWL with the eight cells' gates.           |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR39 | major    | SAE was set by gate delays, not by the     | The threshold gate sits beside the         | Read bench: differential at SAE, wordline     |
|      |          | replica, the read bitlines swung fully,    | column's SAE driver and drives only it and | fall after SAE and bitline swing at every     |
|      |          | and the sequencer's energy had no account  | a buffer (SAE_ROW) back to the decoder;    | corner; blocks bench by group; energy row     |
|      |          | by net.                                    | SAE gates the select lines (DR42); the     | (unmet, design notes, section 9)              |
|      |          |                                            | blocks bench splits the sequencer's and    |                                               |
|      |          |                                            | the column's VDD by net.                   |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR40 | minor    | The clamp is a follower, so the loop bench | clamp_phase_margin is met by construction  | regloop; tests/test_regulator.py (a loop with |
|      |          | reported 0 degrees where no unity crossing | while the clamp is a follower (README); a  | a crossing and one without); regstep's        |
|      |          | exists.                                    | loop run with no unity-gain crossing stops | ringing row                                   |
|      |          |                                            | with an error.                             |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR41 | minor    | The step capacitors take about 4,100 um2   | The step capacitors are placed over the    | Drawn floorplan, not built; ports table       |
|      |          | beside the array; SLEEP rising just after  | periphery in the drawn floorplan (design   |                                               |
|      |          | an enabled edge turns the footer off mid-  | notes, section 9); SLEEP has EN's set-up   |                                               |
|      |          | access.                                    | and hold to CLK (README, ports).           |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR42 | major    | SAE reached the wordline through nine      | SAE gates the buffered select lines        | Decoder bench (wl_off_sae_ns); read bench     |
|      |          | stages, 0.76 ns at tt.                     | (dec_selgate), so the read wordline and    | (wordline fall after SAE, bitline swing) at   |
|      |          |                                            | the replica row's wordline fall three      | every corner; decoder logic test with SAE     |
|      |          |                                            | stages after SAE_ROW.                      | high                                          |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR43 | major    | A NAND3 of RBLR, the flag and READ holds   | The AOI21 of DR37.                         | Sequencer logic test; function bench's DOUT   |
|      |          | SAE high whenever READ is low.             |                                            | check across writes; replica bench            |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR44 | major    | A replica wordline started ahead of the    | The replica cells hang on the replica      | Decoder bench (replica wordline lag) and read |
|      |          | decoder fires SAE about when the far       | row's own wordline; their source line SRC  | bench (differential at SAE) at every corner;  |
|      |          | wordline rises.                            | is held high outside reads by a kit        | tests/test_replica.py (source line driven by  |
|      |          |                                            | inverter of READ, so the row still rises   | READ)                                         |
|      |          |                                            | in writes for the write window.            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR45 | major    | The VDDA line has a floor of about 0.45 pJ | VDDA budgeted at 0.55 pJ and the total at  | Blocks bench by group; energy row (unmet,     |
|      |          | before any read swing, above its 0.35 pJ   | 1.80 pJ; the row is listed after its third | signoff/pending)                              |
|      |          | budget.                                    | attempt with this arithmetic.              |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR46 | minor    | At 100 mV at SAE the sense margin at       | The replica column is placed as a          | Read bench; sense_margin; drawn array's       |
|      |          | ss_cold is 6 mV; the replica bitline is a  | seventeenth column beside the array        | extracted read, not built                     |
|      |          | lumped load outside the array.             | (design notes, section 9); the             |                                               |
|      |          |                                            | differential at SAE stays above 150 mV.    |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR47 | major    | The ports table names no relation between  | The ports table says that VDD and VDDA are | README, ports and section 3; sign-off's       |
|      |          | VDD and VDDA; two rails each inside 1.08   | at the same voltage, awake and in          | corner table holds VDDA at VDD; no bench runs |
|      |          | to 1.32 V, VDD the higher, drive the       | retention, with VDDA allowed to reach it   | them apart                                    |
|      |          | wordline above the cell's supply and lower | late at power-up; section 3 says every     |                                               |
|      |          | the read static noise margin, which no     | figure is taken with them equal.           |                                               |
|      |          | bench runs.                                |                                            |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
| DR48 | minor    | The hold_leakage row gave a figure without | The row names the VDDA current in          | README, section 3; hold bench prints all four |
|      |          | its supply or mode; idled awake, or        | retention (SLEEP high) over 256 bits; the  | currents                                      |
|      |          | counted from both supplies, the macro      | sentence below the table keeps the awake   |                                               |
|      |          | draws more than the row.                   | VDDA and the VDD figures.                  |                                               |
+------+----------+--------------------------------------------+--------------------------------------------+-----------------------------------------------+
