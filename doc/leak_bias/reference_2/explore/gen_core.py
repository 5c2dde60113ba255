#!/usr/bin/env python3
"""Writes core_sweep.sp: Oguey-type PMOS cores with a cascoded short NMOS mirror, one block per variant."""
import sys
from pathlib import Path

N = "sg13_lv_nmos"
P = "sg13_lv_pmos"


def fingers(width, limit=10.0):
    count = 1
    while width / count > limit:
        count += 1
    return count


def core(tag, k=4, wpa=6.6, n=2, m=2, wr=0.15, lr=10.0, wn=0.15, ln=0.13, wc=0.15, lc=0.13,
         wse=1.5, kick="d2"):
    lines = []
    add = lines.append
    add(f"* {tag}: K {k} wpa {wpa} n {n} m {m} triode W {wr} L {lr} nmos W {wn} L {ln} cascode W {wc} L {lc}")
    add(f"Vpa{tag} vdd pa{tag} 0")
    add(f"Xpa{tag} vp{tag} vp{tag} pa{tag} vdd {P} w={wpa}u l=2u ng={round(wpa/0.3)}")
    wpb = k * wpa
    add(f"Xpb{tag} d2{tag} vp{tag} s{tag} vdd {P} w={wpb:.4g}u l=2u ng={round(wpb/0.3)}")
    top = "vdd"
    for index in range(n):
        bottom = f"s{tag}" if index == n - 1 else f"r{index}{tag}"
        add(f"Xr{index}{tag} {bottom} gr{tag} {top} vdd {P} w={wr}u l={lr}u ng=1")
        top = bottom
    top = "vdd"
    for index in range(m):
        bottom = f"gr{tag}" if index == m - 1 else f"q{index}{tag}"
        add(f"Xq{index}{tag} {bottom} gr{tag} {top} vdd {P} w={wr}u l={lr}u ng=1")
        top = bottom
    add(f"Xnb{tag} gv{tag} gv{tag} 0 0 {N} w={wn}u l={ln}u ng=1")
    add(f"Xnb2{tag} d2{tag} d2{tag} gv{tag} 0 {N} w={wc}u l={lc}u ng=1")
    add(f"Xna{tag} a1{tag} gv{tag} 0 0 {N} w={wn}u l={ln}u ng=1")
    add(f"Xna2{tag} vp{tag} d2{tag} a1{tag} 0 {N} w={wc}u l={lc}u ng=1")
    add(f"Xnc{tag} c1{tag} gv{tag} 0 0 {N} w={wn}u l={ln}u ng=1")
    add(f"Xnc2{tag} gr{tag} d2{tag} c1{tag} 0 {N} w={wc}u l={lc}u ng=1")
    add(f"Vps{tag} vp{tag} ps{tag} 0")
    add(f"Xps{tag} {kick}{tag} h{tag} ps{tag} vdd {P} w=0.15u l=10u ng=1")
    add(f"Xpse{tag} h{tag} vp{tag} vdd vdd {P} w={wse}u l=2u ng=1")
    add(f"Xnse{tag} h{tag} 0 0 0 {N} w=0.15u l=0.13u ng=1")
    return "\n".join(lines)


def report(tag):
    return (f"let i=i(vpa{tag})*1e9\nlet j=i(vps{tag})*1e12\n"
            f"echo \"{tag} i_na $&i kick_pa $&j vp $&v(vp{tag}) s $&v(s{tag}) gr $&v(gr{tag}) "
            f"gv $&v(gv{tag}) d2 $&v(d2{tag}) a1 $&v(a1{tag}) h $&v(h{tag})\"")


VARIANTS = {
    "v1": dict(k=4, n=1, m=2),
    "v2": dict(k=4, n=1, m=3),
    "v3": dict(k=4, n=2, m=6),
    "v4": dict(k=4, n=2, m=5),
    "v5": dict(k=3, n=2, m=6),
    "v6": dict(k=4, n=3, m=9),
    "v7": dict(k=4, n=1, m=4),
    "v8": dict(k=4, n=2, m=8),
}

if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "core_sweep.sp")
    body = ["core_sweep: PMOS Oguey cores with cascoded L 0.13 um NMOS mirrors", "Vdd vdd 0 1.2"]
    for tag, params in VARIANTS.items():
        body.append(core(tag, **params))
    body.append(".control\nop")
    for tag in VARIANTS:
        body.append(report(tag))
    body.append(".endc\n.end")
    out.write_text("\n".join(body) + "\n")
