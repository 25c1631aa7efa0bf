import os

here = os.path.dirname(os.path.abspath(__file__))
pins = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
    "npn": {"c": (20, -30), "b": (-20, 0), "e": (20, 30), "s": (20, 0)},
    "rppd": {"p": (0, -30), "m": (0, 30)},
    "cap": {"p": (0, -30), "m": (0, 30)},
}
sym = {"nmos": "sg13g2_pr/sg13_hv_nmos.sym", "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
       "npn": "sg13g2_pr/npn13G2.sym", "rppd": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym"}

def mos(kind, name, d, g, s, w, l, ng, note):
    b = "vss" if kind == "nmos" else "vdd"
    attrs = f"name={name} w={w} l={l} ng={ng} m=1 model=sg13_hv_{kind} spiceprefix=X"
    return (kind, {"d": d, "g": g, "s": s, "b": b}, attrs, note)

def res(name, p, m, w, l, note):
    return ("rppd", {"p": p, "m": m}, f"name={name} w={w} l={l} model=rppd body=vss spiceprefix=X b=0 m=1", note)

def cap(name, p, m, w, l, note):
    return ("cap", {"p": p, "m": m}, f"name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X", note)

sw = "1u"; swl = "0.5u"
rows = []

# inverters for the complements
inv = []
for k, (i, o) in enumerate([("trim_curv_0", "curv_n0"), ("trim_curv_1", "curv_n1"), ("trim_curv_2", "curv_n2"),
                            ("trim_curv_3", "curv_n3"), ("trim_slope_2", "slope_n2")]):
    inv.append(mos("pmos", f"MI{k}P", o, i, "vdd", "1u", "0.5u", 1, "static inverter, no idle current"))
    inv.append(mos("nmos", f"MI{k}N", o, i, "vss", "1u", "0.5u", 1, ""))
rows.append(inv)

rows.append([
    res("RF1", "vbp", "vbp_f", "0.5e-6", "1540e-6", "790k with 5 pF: 40 kHz pole on the ptat gates"),
    cap("CF1", "vbp_f", "vss", "57.7e-6", "57.7e-6", "5 pF to vss: the gate starts low, so i1 comes in from above at power-up"),
    res("RF2", "vbq", "vbq_f", "0.5e-6", "1540e-6", "same pole on the iptat gates"),
    cap("CF2", "vbq_f", "vss", "57.7e-6", "57.7e-6", "5 pF to vss, as CF1"),
    res("RF3", "p2d", "p2g", "0.5e-6", "385e-6", "200k plus the 0.4M diode into 5 pF: 30 kHz"),
    cap("CF3", "p2g", "vss", "57.7e-6", "57.7e-6", "5 pF to vss, kept small, the mirror current slews it"),
])

# ptat and iptat shares of the mix, sub-unit w=2u l=20u at the unit's vsg
def share(prefix, gate, casc, groups):
    row = []
    for count, ctrl in groups:
        tag = f"{prefix}{count}"
        src = f"{prefix.lower()}s{count}"
        drn = "mix" if ctrl is None else f"{prefix.lower()}c{count}"
        what = "ptat" if prefix == "MP" else "iptat"
        note = f"{count} {what} sub-units of 32" + (", always on" if ctrl is None else "")
        row.append(mos("pmos", tag, src, gate, "vdd", f"{2*count}u", "20u", count, note))
        row.append(mos("pmos", tag + "C", drn, casc, src, f"{2*count}u", "5u", count,
                       "cascode on the shared line, vds as in the unit" if count in (17, 8) else ""))
        if ctrl is not None:
            row.append(mos("nmos", tag + "S", drn, ctrl, "mix", sw, swl, 1, f"on when {ctrl.replace('curv_n', 'trim_curv_')} = {0 if 'curv_n' in ctrl else 1}"))
    return row
rows.append(share("MP", "vbp_f", "vbpc", [(17, None), (1, "curv_n0"), (2, "curv_n1")]))
rows.append(share("MP", "vbp_f", "vbpc", [(4, "curv_n2"), (8, "curv_n3")]))
rows.append(share("MQ", "vbq_f", "vbqc", [(1, "trim_curv_0"), (2, "trim_curv_1")]))
rows.append(share("MQ", "vbq_f", "vbqc", [(4, "trim_curv_2"), (8, "trim_curv_3")]))

# nmos mirror: slope bit 2 on the diode, bit 0 on the output
rows.append([
    mos("nmos", "MN1", "mix", "mix", "vss", "32u", "40u", 16, "slope mirror diode, l=40u keeps gm low"),
    mos("nmos", "MN1D", "nd1", "mix", "vss", "13.52u", "40u", 8, "+41.4 % diode with trim_slope_2 = 0, x 2^(1/2)"),
    mos("nmos", "MN1S", "nd1", "slope_n2", "mix", sw, swl, 1, "switch"),
    mos("nmos", "MN2", "p2d", "mix", "vss", "34.92u", "40u", 24, "sets I1 near 0.82 uA at code 16, the zero-TC point at trim_curv 12"),
    mos("nmos", "MN2B", "nb0", "mix", "vss", "3.15u", "40u", 2, "+9.05 % with trim_slope_0 = 1, x 2^(1/8)"),
    mos("nmos", "MN2S", "nb0", "trim_slope_0", "p2d", sw, swl, 1, "switch"),
])

# pmos mirror: slope bit 1 on the diode, bits 3 and 4 in whole units
rows.append([
    mos("pmos", "MM1", "p2d", "p2d", "vdd", "8u", "80u", 8, "diode of 8 output units"),
    mos("pmos", "MM1E", "pe", "p2d", "vdd", "1.56u", "80u", 1, "+18.9 % diode with trim_slope_1 = 0, x 2^(1/4)"),
    mos("pmos", "MM1S", "p2d", "trim_slope_1", "pe", sw, swl, 1, "switch, on at trim_slope_1 = 0"),
    mos("pmos", "MO0", "vbe", "p2g", "vdd", "1u", "80u", 1, "output unit: 0.25 uA at 1.85 V vsg for low gm"),
    mos("pmos", "MO3", "o3", "p2g", "vdd", "1u", "80u", 1, "one unit on bit 3, x 2"),
    mos("nmos", "MO3S", "o3", "trim_slope_3", "vbe", sw, swl, 1, "switch"),
])
rows.append([
    mos("pmos", "MO4", "o4", "p2g", "vdd", "3u", "80u", 3, "three units on bit 4, x 4"),
    mos("nmos", "MO4S", "o4", "trim_slope_4", "vbe", sw, swl, 1, "switch"),
    mos("pmos", "MO34", "o34", "p2g", "vdd", "3u", "80u", 3, "three units on bits 3 and 4 together"),
    mos("nmos", "MO34S", "o34", "trim_slope_3", "o34m", sw, swl, 1, "series pair makes the and"),
    mos("nmos", "MO34T", "o34m", "trim_slope_4", "vbe", sw, swl, 1, ""),
])
rows.append([
    ("npn", {"c": "vbe", "b": "vbe", "e": "vss", "s": "vss"}, "name=Q1 model=npn13G2 spiceprefix=X Nx=10",
     "single diode, Nx=10, about 1 uA at code 16"),
    cap("CV1", "vbe", "vss", "115e-6", "115e-6", "20 pF: pole with VT/I1 holds the code 0 noise"),
    cap("CV2", "vbe", "vdd", "63e-6", "63e-6", "6 pF to vdd precharges vbe on the supply ramp"),
])

ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbp"), ("ipin", "vbpc"), ("ipin", "vbq"), ("ipin", "vbqc")] + \
        [("ipin", f"trim_slope_{k}") for k in range(4, -1, -1)] + [("ipin", f"trim_curv_{k}") for k in range(3, -1, -1)] + \
        [("opin", "vbe")]

out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
       "T {typed out by pangap_vbe1.py beside this file; edit the script, not the schematic} -420 -1100 0 0 0.25 0.25 {}"]
for n, (kind, lab) in enumerate(ports):
    out.append(f"C {{{kind}.sym}} -400 {-1000 + 40 * n} 0 0 {{name=p{n + 1} lab={lab}}}")
label = 0
y = -1000
for row in rows:
    x = 0
    for kind, conn, attrs, note in row:
        out.append(f"C {{{sym[kind]}}} {x} {y} 0 0 {{{attrs}}}")
        for pin, (dx, dy) in pins[kind].items():
            label += 1
            flip = 0 if dx < 0 else 1
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} sig_type=std_logic lab={conn[pin]}}}")
        if note:
            out.append(f"T {{{note}}} {x + 40} {y + 45} 0 0 0.16 0.16 {{}}")
        x += 420
    y += 200
open(os.path.join(here, "pangap_vbe1.sch"), "w").write("\n".join(out) + "\n")

left = [p for p in ports if p[1] not in ("vdd", "vss", "vbe")]
s = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
     'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
h = 20 * len(left) + 20
s.append(f"P 4 5 -120 {-h} 120 {-h} 120 {h} -120 {h} -120 {-h} {{}}")
pinbox = []
for kind, lab in ports:
    d = {"ipin": "in", "opin": "out", "iopin": "inout"}[kind]
    if lab == "vdd":
        px, py = 0, -h - 20
        s.append(f"L 7 0 {-h - 20} 0 {-h} {{}}")
        s.append(f"T {{vdd}} 5 {-h + 2} 0 0 0.2 0.2 {{}}")
    elif lab == "vss":
        px, py = 0, h + 20
        s.append(f"L 7 0 {h} 0 {h + 20} {{}}")
        s.append(f"T {{vss}} 5 {h - 22} 0 0 0.2 0.2 {{}}")
    elif lab == "vbe":
        px, py = 140, 0
        s.append("L 7 120 0 140 0 {}")
        s.append("T {vbe} 115 -10 0 1 0.2 0.2 {}")
    else:
        i = left.index((kind, lab))
        px, py = -140, -h + 20 + 40 * i // 2 * 1
        py = -h + 20 + 20 * i
        s.append(f"L 7 -140 {py} -120 {py} {{}}")
        s.append(f"T {{{lab}}} -115 {py - 7} 0 0 0.15 0.15 {{}}")
    s.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={lab} dir={d}}}")
s.append("T {@symname} -60 -30 0 0 0.25 0.25 {}")
s.append("T {@name} -60 -10 0 0 0.25 0.25 {}")
open(os.path.join(here, "pangap_vbe1.sym"), "w").write("\n".join(s) + "\n")
