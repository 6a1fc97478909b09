# Simgard

Simgard is a 256-bit soft-error-hardened SRAM macro for IHP SG13G2, made for a radiation-tolerant microcontroller. It holds a 16 by 16 array of RHIRS-12T cells organised as 32 words of 8 bits, with a NAND-NOR row decoder, PMOS precharge, cross-coupled write drivers, a StrongARM sense amplifier behind a 2:1 column mux, and a self-timed access sequencer on sg13g2_stdcell. The cell keeps its data after a strike on any one of its four storage nodes (Q, QB, S0, S1) or on the Q-QB pair.

## 1. Block diagram

```
            ADDR[4:1]        +-------------------------------+
 CLK ---+   +-------------+  |  cell array 16 x 16           |
 RST_N  |   | row decoder |==|  RHIRS-12T, WL[15:0]          |   VDDA
 EN  ---+-->| NAND-NOR +  |  |  BL/BLB[15:0]                 |
 WE  ---+   | WL drivers  |  +---------------+---------------+
 ADDR --+   | replica WL  |-----+            |
 DIN  --+   +-------------+     | WLR        |
        |        ^ WLEN         v   +--------+---------------+
  +-----+------+ |   +--------------+ precharge and equalise |   VDDA
  | sequencer  |-+   |              +--------+---------------+
  | SV on      |<----+              | 2:1 column mux         |
  | sg13g2     | SAE, WDEN, PCH_N   +--------+---------------+
  | stdcell    |------------------->| write  | StrongARM SA  |
  +------------+                    | drivers| + latch  x8   |--> DOUT[7:0]
                                    +--------+---------------+   VDD
```

## 2. Status and results

Only the bitcell exists so far, as an xschem schematic (cells/bitcell.sch). The decoder, column periphery, sequencer and every bench of the specification rows are not built, so no row of the specification is met yet. Each open row is listed with its reason in signoff/pending, which CI prints.

The figures below come from lone-cell schematic runs made by hand outside CI (design notes, section 1), not from a sign-off bench.

| Figure | Corner | Value | Limit of the specification |
|---|---|---|---|
| Worst strike recovery, 25 fC, ten cases | tt / sf_hot / ff_hot | 1.38 / 2.15 / 0.32 ns | 2.5 ns |
| Hold leakage per bit, lone cell | ff_hot | 28.3 nA | 3 nA, out of reach (design notes, section 2) |

## 3. Set-up and use

The project needs the machine's EDA tools on PATH (xschem, ngspice, GNU make, Python 3 with pytest) and the IHP SG13G2 kit under `$PDK_ROOT`. It is signed off by `signoff`, a sign-off command installed on the machine and not part of this project. Only a run whose last line is SIGNOFF PASS is signed off. While rows stay in signoff/pending the run ends in SIGNOFF OPEN.

Build every view and run the sign-off:

    make signoff

Run the tests, the same command that CI calls:

    make test
