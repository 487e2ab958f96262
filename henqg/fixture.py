LO_FREQUENCY = 60e9
SOURCE_OHMS = 50.0  # differential
LOAD = "20f"  # mixer LO input
CODES = range(16)

# iref as the pin table gives it: sunk into the macro from a source of at least 1 Mohm,
# here with exactly 1 Mohm to vdd in parallel. A row sets SIGNOFF_IREF to run at the
# ends of the tolerance.
IREF = 10e-6
IREF_TOLERANCE = 0.10
IREF_SOURCE_OHMS = 1e6

# the plan's checks that a code counts
REGULATION_VOLTS = 1e-3
VC_HEADROOM = 0.05  # the one vc ceiling, shared with design/size.py
OFFSET_LIMIT = 10e-3  # beyond this the loop is broken, not offset


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def code_values(code):
    """The code and its bits, as the bench templates name them."""
    return {"code": code, **{f"bit{bit}": level for bit, level in enumerate(code_bits(code))}}


def reference_lines(iref=IREF, ramp=None):
    """The iref source and its 1 Mohm, as every bench writes them. ramp is the rise time of a power-up run, as written in SPICE."""
    current = f"{iref:.6g}" if ramp is None else f"pwl(0 0 {ramp} {iref:.6g})"
    return [f"iiref vdd iref {current}", f"riref vdd iref {IREF_SOURCE_OHMS:g}"]


def surroundings(code, vdd, enable="dc", drive=None, frequency=LO_FREQUENCY, iref=IREF):
    """SPICE lines around xdut.

    enable is "dc" (held high) or a PWL string for a rising edge. drive is None
    for an .ac run (1 V differential AC at the source), or the source's
    differential peak-to-peak volts for a transient.
    """
    lines = [
        "vvdd vdd 0 {vdd}",
        "vvcc vcc 0 {vcc}",
        *reference_lines(iref),
    ]
    for bit, level in enumerate(code_bits(code)):
        lines += [f"vcode{bit} code{bit}_s 0 {vdd * level:.4g}", f"rcode{bit} code{bit}_s code{bit} 1k"]
    lines += ["ven en_s 0 " + (f"{vdd:.4g}" if enable == "dc" else f"pwl({enable})"), "ren en_s en 1k"]

    if drive is None:
        lines += ["vlop lo_s_p 0 dc 0 ac 0.5", "vlon lo_s_n 0 dc 0 ac 0.5 180"]
    else:
        peak = drive / 4
        lines += [f"vlop lo_s_p 0 dc 0 sin(0 {peak:.6g} {frequency:.6g})", f"vlon lo_s_n 0 dc 0 sin(0 {-peak:.6g} {frequency:.6g})"]
    lines += [
        f"rlop lo_s_p lo_c_p {SOURCE_OHMS / 2:g}",
        f"rlon lo_s_n lo_c_n {SOURCE_OHMS / 2:g}",
        "clop lo_c_p lo_p 2p",
        "clon lo_c_n lo_n 2p",
        "xdut lo_p lo_n i_p i_n q_p q_n code0 code1 code2 code3 en iref vcc vdd 0 henqg",
    ]
    lines += [f"cload_{pin} {pin} 0 {LOAD}" for pin in ("i_p", "i_n", "q_p", "q_n")]
    return "\n".join(lines)


# loop nodes that every bench reads, as the top level names them
LOOP_PRINTS = [
    ("vc", "v(xdut.vc)"),
    ("vrs", "v(xdut.rs)"),
    ("vrb", "v(xdut.xloop.vrb)"),
    ("vrt", "v(xdut.vrt)"),
    ("vcm", "v(xdut.vcm)"),
]


def print_loop():
    return "\n".join(f"let {name} = {vector}\nprint {name}" for name, vector in LOOP_PRINTS)


def loop_offset(loops, vdd):
    """The op-amp's own offset in one sample: the median of rs - VRB over the codes below the ceiling.

    A regulating loop holds rs at VRB plus this offset whatever the code, so a
    code is judged by how far it strays from it, not by the offset itself.
    """
    errors = sorted(found["vrs"] - found["vrb"] for found in loops if found["vc"] <= vdd - VC_HEADROOM)
    if not errors:
        return None
    return errors[len(errors) // 2]


def regulates(found, vdd, offset):
    """The plan's test of a code: vc clear of vdd and the replica source within 1 mV of where the loop holds it."""
    if offset is None or abs(offset) > OFFSET_LIMIT:
        return False
    return abs(found["vrs"] - found["vrb"] - offset) <= REGULATION_VOLTS and found["vc"] <= vdd - VC_HEADROOM
