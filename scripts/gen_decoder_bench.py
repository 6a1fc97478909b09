#!/usr/bin/env python3
# ==============================================================================
# gen_decoder_bench.py : writes the row decoder bench deck
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gen_array  # noqa: E402

WORDLINES = gen_array.WORDLINES
SEGMENTS = 4
CELLS_PER_SEGMENT = gen_array.COLUMNS // 2 // SEGMENTS
SEGMENT_OHMS = 16.5        # 24 um of Metal1 0.16 um wide at 0.11 ohm/sq
SEGMENT_FF = gen_array.WORDLINE_FF / SEGMENTS

# word addresses in turn: rows 0, 15, 6 and 9, both column parities
ADDRESSES = (0, 31, 13, 18)
ACCESS_NS = 4.0
ADDRESS_NS = 1.0           # address change, WLEN low
WLEN_RISE_NS = 2.0
WLEN_FALL_NS = 3.5
SAE_RISE_NS = 3.4          # reads only: SAE takes the wordline down before WLEN falls
EDGE_NS = 0.05
REPLICA_CELLS = 8          # read cells of the replica column on the replica wordline


def read(k):
    """Accesses 1 and 3 are reads, whose wordline SAE ends; 0 and 2 are writes, ended by WLEN."""
    return k % 2 == 1


def pwl(levels):
    """A PWL that holds levels[k] from access k's address change, starting from the last level."""
    points = [f"0 {levels[-1]}"]
    for k, level in enumerate(levels):
        start = ADDRESS_NS + k * ACCESS_NS
        points += [f"{start:.2f}n {levels[k - 1] if k else levels[-1]}", f"{start + EDGE_NS:.2f}n {level}"]
    return "PWL(" + " ".join(points) + ")"


def level(bit):
    return "{vdd}" if bit else "0"


def wlen():
    points = ["0 0"]
    for k in range(len(ADDRESSES)):
        rise, fall = k * ACCESS_NS + WLEN_RISE_NS, k * ACCESS_NS + WLEN_FALL_NS
        points += [f"{rise:.2f}n 0", f"{rise + EDGE_NS:.2f}n {{vdd}}", f"{fall:.2f}n {{vdd}}", f"{fall + EDGE_NS:.2f}n 0"]
    return "PWL(" + " ".join(points) + ")"


def sae():
    points = ["0 0"]
    for k in range(len(ADDRESSES)):
        if read(k):
            rise, fall = k * ACCESS_NS + SAE_RISE_NS, k * ACCESS_NS + ACCESS_NS - 0.2
            points += [f"{rise:.2f}n 0", f"{rise + EDGE_NS:.2f}n {{vdd}}", f"{fall:.2f}n {{vdd}}", f"{fall + EDGE_NS:.2f}n 0"]
    return "PWL(" + " ".join(points) + ")"


def wordline_load(line, cells):
    """Four RC segments, with real cells on a selected wordline and access gates elsewhere."""
    row, parity = divmod(line, 2)
    lines = [f"* WL{line}, " + ("real cells" if cells else "gate loads")]
    previous = f"WL{line}"
    for segment in range(1, SEGMENTS + 1):
        node = f"WL{line}_{segment}"
        lines += [f"Rwl{line}_{segment} {previous} {node} {SEGMENT_OHMS}", f"Cwl{line}_{segment} {node} 0 {SEGMENT_FF:g}f"]
        if cells:
            for k in range(CELLS_PER_SEGMENT):
                column = 2 * ((segment - 1) * CELLS_PER_SEGMENT + k) + parity
                lines.append(f"Xcell_{row}_{column} {node} BL BLB VDDA 0 0 {gen_array.CELL}")
        else:
            # four access gates a cell
            lines.append(f"Xload{line}_{segment} 0 {node} 0 0 sg13_lv_nmos w=0.25u l=0.2u ng=1 m={4 * CELLS_PER_SEGMENT}")
        previous = node
    return lines


def initial_states():
    """The physical checkerboard, (r + c) mod 2 on Q, on every real cell."""
    lines = []
    for address in ADDRESSES:
        row, parity = divmod(address, 2)
        for column in range(parity, gen_array.COLUMNS, 2):
            q = (row + column) % 2
            cell = f"Xcell_{row}_{column}"
            high, low = ("{vdda}", "0") if q else ("0", "{vdda}")
            lines.append(f".ic v({cell}.Q)={high} v({cell}.QB)={low} v({cell}.S0)={low} v({cell}.S1)={high}")
    return lines


def measures(k, address):
    start, stop = ADDRESS_NS + k * ACCESS_NS, ADDRESS_NS + (k + 1) * ACCESS_NS
    far = f"WL{address}_{SEGMENTS}"
    end = k * ACCESS_NS + (SAE_RISE_NS if read(k) else WLEN_FALL_NS)
    high_from, high_to = end - 0.25, end
    lines = [f"* access {k}, word {address}, " + ("read, ended by SAE" if read(k) else "write, ended by WLEN")]
    lines += [f"let {name} = fail" for name in ("md", "mw", "mrw", "mr", "mf", "mh", "mo")]
    lines += [
        f"meas tran md trig v(WLEN) val=$&half td={start:.2f}n rise=1 targ v({far}) val=$&half td={start:.2f}n rise=1",
        f"meas tran mw trig v(WLEN) val=$&half td={start:.2f}n rise=1 targ v(WLR) val=$&half td={start:.2f}n rise=1",
        f"meas tran mrw trig v(WLEN) val=$&half td={start:.2f}n rise=1 targ v(RWL) val=$&half td={start:.2f}n rise=1",
        f"meas tran mr trig v({far}) val=$&lo td={start:.2f}n rise=1 targ v({far}) val=$&hi td={start:.2f}n rise=1",
        f"meas tran mf trig v({far}) val=$&hi td={start:.2f}n fall=1 targ v({far}) val=$&lo td={start:.2f}n fall=1",
        f"meas tran mo trig v({'SAE' if read(k) else 'WLEN'}) val=$&half td={start:.2f}n {'rise' if read(k) else 'fall'}=1 "
        f"targ v({far}) val=$&half td={start:.2f}n fall=1",
        f"meas tran mh min v({far}) from={high_from:.2f}n to={high_to:.2f}n",
        "let tdec = max(tdec, md)",
        "let twlr = max(twlr, mw)",
        "let lag_min = min(lag_min, mrw - md)",
        "let lag_max = max(lag_max, mrw - md)",
        "let trise = max(trise, mr)",
        "let tfall = max(tfall, mf)",
        f"let {'tsaeoff' if read(k) else 'tdesel'} = max({'tsaeoff' if read(k) else 'tdesel'}, mo)",
        "let wl_low = min(wl_low, mh)",
    ]
    if read(k):
        lines += ["let mx = fail", f"meas tran mx find v(RWL) when v({far})=$&half td={start:.2f}n fall=1",
                  "let rwl_at_fall = max(rwl_at_fall, mx)"]
    for line in range(WORDLINES):
        if line == address:
            continue
        lines += ["let mx = fail", f"meas tran mx max v(WL{line}) from={start:.2f}n to={stop:.2f}n",
                  "if mx > half", "  let wrong_wl = wrong_wl + 1", "end"]
    return lines


def deck():
    stop_ns = ADDRESS_NS + len(ADDRESSES) * ACCESS_NS
    inputs = {f"A{bit}": [(address >> (bit + 1)) & 1 for address in ADDRESSES] for bit in range(4)}
    inputs["SEL0"] = [1 - (address & 1) for address in ADDRESSES]
    inputs["SEL1"] = [address & 1 for address in ADDRESSES]
    wordlines = [f"WL{line}" for line in range(WORDLINES)]
    lines = [
        "* ==============================================================================",
        "* decoder.sp : row decoder timing, glitch and energy bench",
        "* ==============================================================================",
        "* Generated by scripts/gen_decoder_bench.py; edit that script, not this file.",
        "* wl_high_v is the lowest far-end level of a selected wordline in the last",
        "* 0.25 ns before SAE rises or WLEN falls. Energy counts the VDD supply only.",
        "",
        ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".param vdd=1.2 vdda=1.2",
        ".csparam vdd={vdd}",
        "",
        ".include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include ../build/xschem/{gen_array.CELL}.spice",
        *[f".include ../build/xschem/{leaf}.spice" for leaf in ("dec_inv", "dec_nand3", "dec_nor2", "dec_selgate", "dec_wldriver")],
        ".include ../blocks/decoder.sp",
        "",
        ".options method=gear reltol=1e-4",
        "",
        "* supplies",
        "Vvdd   VDD    0 {vdd}",
        "Vvdda  VDDA   0 {vdda}",
        "Vbench VBENCH 0 {vdd}",
        "",
        "* bitlines held at the precharge level",
        "Vbl    BL     0 {vdda}",
        "Vblb   BLB    0 {vdda}",
        "",
        "* address and column select, changed while WLEN is low",
    ]
    for name, levels in inputs.items():
        lines.append(f"Vin_{name.lower()} IN_{name} 0 {pwl([level(bit) for bit in levels])}")
    lines.append(f"Vin_wlen IN_WLEN 0 {wlen()}")
    lines.append(f"Vin_sae  IN_SAE  0 {sae()}")
    lines += ["", "* input buffers on the bench supply"]
    for name in [*inputs, "WLEN", "SAE"]:
        lines.append(f"Xbuf_{name.lower():<4} {name:<4} IN_{name:<4} VBENCH 0 sg13g2_buf_1")
    lines += ["", "* decoder under test", "Xdecoder A0 A1 A2 A3 SEL0 SEL1 WLEN SAE", "+ " + " ".join(wordlines[:16]),
              "+ " + " ".join(wordlines[16:]) + " WLR RWL VDD 0 decoder"]
    lines += ["", "* WLR load as in the macro, two kit inputs and 140.8 um of wire",
              "Xwlr_load1 WLR_LOAD1 WLR VBENCH 0 sg13g2_inv_1", "Xwlr_load2 WLR_LOAD2 WLR VBENCH 0 sg13g2_inv_1",
              "Cwlr       WLR 0 28.16f"]
    lines += ["", f"* replica wordline's far end, the access gates of the replica column's {REPLICA_CELLS} read cells",
              f"Xrwl_cells 0 RWL 0 0 sg13_lv_nmos w=0.25u l=0.2u ng=1 m={4 * REPLICA_CELLS}"]
    lines += ["", "* wordlines, four 24 um segments; eight cells a wordline"]
    for line in range(WORDLINES):
        lines += wordline_load(line, line in ADDRESSES)
    lines += ["", "* cell states", *initial_states()]
    far = " ".join(f"v(WL{address}_{SEGMENTS})" for address in ADDRESSES)
    lines += ["", ".control", "set num_threads=1",
              f"save v(WLEN) v(SAE) v(WLR) v(RWL) i(Vvdd) {' '.join(f'v({name})' for name in wordlines)} {far}",
              f"tran 10p {stop_ns:.1f}n",
              "let half = vdd / 2", "let lo = 0.1 * vdd", "let hi = 0.9 * vdd", "let fail = 99",
              "let tdec = 0", "let twlr = 0", "let lag_min = 99", "let lag_max = -99", "let trise = 0", "let tfall = 0",
              "let tdesel = 0", "let tsaeoff = 0", "let rwl_at_fall = 0", "let wl_low = 99", "let wrong_wl = 0"]
    for k, address in enumerate(ADDRESSES):
        lines += measures(k, address)
    lines += [f"meas tran qvdd integ i(Vvdd) from={ADDRESS_NS:.2f}n to={stop_ns:.2f}n",
              "let tdec_ns = tdec * 1e9", "let twlr_ns = twlr * 1e9", "let rwl_lag_min_ns = lag_min * 1e9",
              "let rwl_lag_max_ns = lag_max * 1e9", "let wl_rise_ns = trise * 1e9", "let wl_fall_ns = tfall * 1e9",
              "let tdesel_ns = tdesel * 1e9", "let wl_off_sae_ns = tsaeoff * 1e9", "let rwl_at_wl_fall_v = rwl_at_fall",
              "let wl_high_v = wl_low",
              f"let energy_pj = -qvdd * vdd / {len(ADDRESSES)} * 1e12",
              "print tdec_ns tdesel_ns wl_off_sae_ns twlr_ns rwl_lag_min_ns rwl_lag_max_ns rwl_at_wl_fall_v wrong_wl wl_rise_ns wl_fall_ns wl_high_v energy_pj",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).parents[1] / "benches" / "decoder.sp")
    target.write_text(deck())
