#!/usr/bin/env python3
"""Types out trimdac.cir: the unit sources, switches and level shifters repeat once per bit."""
from pathlib import Path

UNIT = "sg13_hv_pmos w=1u l=6.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
FIXED = "sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
SWITCH = "sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"
SHIFT_N = "sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
SHIFT_P = "sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
INV_N = "sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
INV_P = "sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
FIXED_UNITS = 8


def shifter(name, control):
    """Level shift of a 1.2 V bit: h{name} goes low and hb{name} to vcc when the bit is 1."""
    return [
        f"XMI{name}N {control}_b {control} gnd gnd {INV_N} ; minimum inverter for the complement",
        f"XMI{name}P {control}_b {control} vddl vddl {INV_P} ; minimum inverter for the complement",
        f"XML{name}A h{name} {control} gnd gnd {SHIFT_N} ; pulls down against the weak pmos at 1.08 V",
        f"XML{name}B hb{name} {control}_b gnd gnd {SHIFT_N} ; pulls down against the weak pmos at 1.08 V",
        f"XML{name}C h{name} hb{name} vcc vcc {SHIFT_P} ; weak cross-coupled load, no static current",
        f"XML{name}D hb{name} h{name} vcc vcc {SHIFT_P} ; weak cross-coupled load, no static current",
    ]


def main():
    lines = [
        ".subckt trimdac vcc vddl gnd vgp c0 c1 c2 c3 c4 half ref_m ref_s",
        "*.pininfo vcc:b vddl:b gnd:b vgp:i c0:i c1:i c2:i c3:i c4:i half:i ref_m:o ref_s:o",
        "* typed out by make_trimdac.py",
        "* I_m - I_s = (2 code - 31) Iu, and half adds one Iu to the slave, so compares sit at (2 code - 32) Iu",
        "* Iu = 3 uA, fixed part 160 uA into each reference",
    ]
    for side in ("m", "s"):
        for unit in range(FIXED_UNITS):
            reason = "fixed part, eight 20 uA units" if unit == 0 else "fixed part"
            lines.append(f"XMF{side.upper()}{unit} ref_{side} vgp vcc vcc {FIXED} ; {reason}")
    for bit in range(5):
        for unit in range(2 ** bit):
            reason = "3 uA unit, 6.4 um2 for about 1 % matching" if unit == 0 else "unit"
            lines.append(f"XMU{bit}_{unit} s{bit} vgp vcc vcc {UNIT} ; {reason}")
        lines.append(f"XMSM{bit} s{bit} h{bit} ref_m vcc {SWITCH} ; switch to the master, small drop at 48 uA")
        lines.append(f"XMSS{bit} s{bit} hb{bit} ref_s vcc {SWITCH} ; switch to the slave, small drop at 48 uA")
        lines += shifter(bit, f"c{bit}")
    lines.append(f"XMUH sh vgp vcc vcc {UNIT} ; half cell, one unit")
    lines.append(f"XMSH sh hh ref_s vcc {SWITCH} ; half cell to the slave during compares")
    lines.append(f"XMSD sh hbh gnd vcc {SWITCH} ; half cell dumped otherwise")
    lines += shifter("h", "half")
    lines.append(".ends")
    Path(__file__).with_name("trimdac.cir").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
