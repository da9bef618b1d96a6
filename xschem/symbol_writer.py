"""Types out the box symbol that the generated cells share."""

HEADER = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}",
          'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
          "V {}", "S {}", "E {}"]


def write_symbol(path, ports, right):
    """vdd on top, vss at the bottom, the ports in right (name: y) on the right and the others on the left in
    their order."""
    left = [p for p in ports if p not in ("vdd", "vss") and p not in right]
    height = 20 * (len(left) + 1)
    sym = HEADER + [f"P 4 5 -120 -20 120 -20 120 {height} -120 {height} -120 -20 {{}}"]
    pos = {"vdd": (0, -40, "top"), "vss": (0, height + 20, "bottom")}
    for i, p in enumerate(left):
        pos[p] = (-140, 20 * i, "left")
    for p, y in right.items():
        pos[p] = (140, y, "right")
    for p in ports:
        x, y, side = pos[p]
        sym.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir=inout}}")
    for p in ports:
        x, y, side = pos[p]
        if side == "left":
            sym.append(f"L 4 {x} {y} -120 {y} {{}}")
            sym.append(f"T {{{p}}} -115 {y - 6} 0 0 0.15 0.15 {{}}")
        elif side == "right":
            sym.append(f"L 4 120 {y} {x} {y} {{}}")
            sym.append(f"T {{{p}}} 115 {y - 6} 0 1 0.15 0.15 {{}}")
        elif side == "top":
            sym.append(f"L 4 0 {y} 0 -20 {{}}")
            sym.append(f"T {{{p}}} 5 -18 0 0 0.15 0.15 {{}}")
        else:
            sym.append(f"L 4 0 {height} 0 {y} {{}}")
            sym.append(f"T {{{p}}} 5 {height - 18} 0 0 0.15 0.15 {{}}")
    sym.append("T {@symname} -40 -15 0 0 0.2 0.2 {}")
    sym.append("T {@name} 125 -30 0 0 0.2 0.2 {}")
    with open(path, "w") as f:
        f.write("\n".join(sym) + "\n")
