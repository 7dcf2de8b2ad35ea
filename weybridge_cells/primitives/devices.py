# ------------------------------------------------------------------------------
# devices.py        Python entry points of the MOS and ring primitives
# ------------------------------------------------------------------------------


from .. import ROOT, layout

# ---- kit limits --------------------------------------------------------------
# Least length from the kit's Magic generator, least width from the models.
# A row needs at least 0.5 um of finger width, because each drain contact
# strip carries a 0.30 um via.
DEVICES = {
    "sg13_hv_nmos": {"lmin": 0.45, "wmin": 0.30},
    "sg13_hv_pmos": {"lmin": 0.40, "wmin": 0.30},
}
ROW_WMIN = 0.50
GRID = 0.005
RING_KINDS = ("p", "n")
RING_MIN_INNER = 1.0


def _on_grid(value, what):
    if abs(round(value / GRID) * GRID - value) > 1e-9:
        raise ValueError(f"{what} {value} um is off the 5 nm grid")


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a number, not {value!r}")
    if value != value:
        raise ValueError(f"{what} is NaN")
    return float(value)


def check_device(device, w, l):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    w = _number(w, "width")
    l = _number(l, "length")
    limits = DEVICES[device]
    if w < max(limits["wmin"], ROW_WMIN):
        raise ValueError(f"{device} finger width {w} um is below {max(limits['wmin'], ROW_WMIN)} um")
    if l < limits["lmin"]:
        raise ValueError(f"{device} length {l} um is below the kit minimum {limits['lmin']} um")
    _on_grid(w, "width")
    _on_grid(l, "length")
    return w, l


def check_pattern(pattern, nets, centroid=True):
    """A row pattern: device letters with X for dummies, one or more at each end."""
    if not isinstance(pattern, str) or not pattern:
        raise ValueError("pattern must be a non-empty string")
    if not pattern.isalpha() or not pattern.isupper():
        raise ValueError(f"pattern {pattern!r} may hold only capital letters")
    if pattern[0] != "X" or pattern[-1] != "X":
        raise ValueError(f"pattern {pattern!r} needs a dummy (X) at each end")
    letters = sorted(set(pattern) - {"X"})
    if not letters:
        raise ValueError(f"pattern {pattern!r} holds no device")
    for letter in letters:
        if letter not in nets:
            raise ValueError(f"device {letter} of pattern {pattern!r} has no nets")
        terminals = nets[letter]
        if len(terminals) not in (2, 3) or not all(isinstance(n, str) and n for n in terminals):
            raise ValueError(f"nets of {letter} must be (drain, gate) or (drain, gate, source) names")
    if centroid:
        middle = (len(pattern) - 1) / 2
        for letter in letters:
            places = [i for i, role in enumerate(pattern) if role == letter]
            centre = sum(places) / len(places)
            if abs(centre - middle) > 1e-9:
                raise ValueError(f"device {letter} of {pattern!r} is not centred "
                                 f"(centroid {centre}, row centre {middle})")
    return letters


def check_ring(kind, box):
    if kind not in RING_KINDS:
        raise ValueError(f"guard ring kind must be one of {RING_KINDS}, not {kind!r}")
    if len(box) != 4:
        raise ValueError("guard ring box needs x1 y1 x2 y2")
    x1, y1, x2, y2 = (_number(v, "box coordinate") for v in box)
    for value in (x1, y1, x2, y2):
        _on_grid(value, "box coordinate")
    if x2 - x1 < RING_MIN_INNER or y2 - y1 < RING_MIN_INNER:
        raise ValueError(f"guard ring box must be at least {RING_MIN_INNER} um on each side")
    return x1, y1, x2, y2


def _tcl_dict(nets):
    return " ".join(f"{letter} {{{' '.join(terminals)}}}" for letter, terminals in sorted(nets.items()))


def _prelude(names):
    return "".join(f"source $::env(WB_PRIMITIVES)/{name}.tcl\n" for name in names)


def centroid_pair(cell, device, w, l, pattern, nets, source, body, nf=2, root=ROOT):
    """Draw a common-centroid row of devices and write build/gds/CELL.gds."""
    w, l = check_device(device, w, l)
    if nf not in (1, 2):
        raise ValueError(f"nf must be 1 or 2, not {nf!r}")
    check_pattern(pattern, nets, centroid=True)
    if nf != 1 and any(len(nets[letter]) == 3 for letter in set(pattern) - {"X"}):
        raise ValueError("a device with a source of its own needs nf 1")
    for name in (source, body):
        if not isinstance(name, str) or not name:
            raise ValueError("source and body need net names")
    script = _prelude(["common", "guard_ring", "centroid"]) + f"""
wb::start {cell}
set row [wb::device_row {device} {w} {l} {nf} {pattern} {{{_tcl_dict(nets)}}} {source} {body}]
wb::row_pins $row {source} {body}
wb::finish {cell}
"""
    return _run(cell, script, root)


def centroid_mirror(cell, device, w, l, reference, output, gate="G", out="OUT", source="S",
                    body="GND", nf=2, root=ROOT):
    """Draw a 1:N common-centroid mirror and write build/gds/CELL.gds."""
    w, l = check_device(device, w, l)
    if nf not in (1, 2):
        raise ValueError(f"nf must be 1 or 2, not {nf!r}")
    for what, count in (("reference", reference), ("output", output)):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"{what} unit count must be a whole number of at least 1, not {count!r}")
    names = [gate, out, source, body]
    if not all(isinstance(n, str) and n for n in names):
        raise ValueError("gate, out, source and body need net names")
    if len({gate, out, source}) != 3 or body in (gate, out):
        raise ValueError("gate, out and source must be distinct nets, and body apart from gate and out")
    script = _prelude(["common", "guard_ring", "centroid", "mirror"]) + f"""
wb::start {cell}
set row [wb::centroid_mirror {device} {w} {l} {nf} {reference} {output} {gate} {out} {source} {body}]
wb::row_pins $row {source} {body}
wb::match mirror {{*}}[dict get $row ring]
puts "WB_PATTERN [dict get $row pattern]"
wb::finish {cell}
"""
    return _run(cell, script, root)


CAP_RANGE = (2.0, 30.0)


def check_cap(w, l):
    w = _number(w, "capacitor width")
    l = _number(l, "capacitor length")
    for what, value in (("width", w), ("length", l)):
        if not CAP_RANGE[0] <= value <= CAP_RANGE[1]:
            raise ValueError(f"cap_cmim {what} {value} um is outside the generator's "
                             f"{CAP_RANGE[0]} to {CAP_RANGE[1]} um")
        _on_grid(value, f"capacitor {what}")
    return w, l


def mim_cap(cell, w, l, top="PLUS", bottom="MINUS", root=ROOT):
    """Draw a MIM capacitor with both plates on Metal3 pads and write its GDS."""
    w, l = check_cap(w, l)
    if not all(isinstance(n, str) and n for n in (top, bottom)) or top == bottom:
        raise ValueError("the plates need two distinct net names")
    script = _prelude(["common", "capacitor"]) + f"""
wb::start {cell}
set cap [wb::mim_cap XC1 {w} {l} 0 0]
foreach {{plate name}} {{top {top} bottom {bottom}}} {{
    lassign [dict get $cap $plate] x y
    wb::pin $name metal3 [expr {{$x - 0.3}}] [expr {{$y - 0.3}}] [expr {{$x + 0.3}}] [expr {{$y + 0.3}}]
}}
wb::finish {cell}
"""
    return _run(cell, script, root)


def guard_ring(cell, kind, box, hv=True, net="SUB", root=ROOT):
    """Draw a guard ring alone around box (um) and write build/gds/CELL.gds."""
    x1, y1, x2, y2 = check_ring(kind, box)
    script = _prelude(["common", "guard_ring"]) + f"""
wb::start {cell}
set outer [wb::guard_ring {kind} {x1} {y1} {x2} {y2} {int(bool(hv))}]
lassign $outer ox1 oy1 ox2 oy2
wb::pin {net} metal1 $ox1 $oy1 [expr {{$ox1 + 0.3}}] [expr {{$oy1 + 0.3}}]
wb::finish {cell}
"""
    return _run(cell, script, root)


def _run(cell, script, root):
    return layout.draw_text(cell, script, root)
