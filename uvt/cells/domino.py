"""The domino wide-OR family: sizes of the hand-written schematics from the ratios of the DFD
paper, "Diode-footed domino: a leakage-tolerant high fan-in dynamic circuit design style"
(keeper ratio: section 1, equation 1; mirror ratio: section 3, equation 3):

  keeper ratio  K = (mu_p * W_keeper / L_keeper) / (mu_n * W_eval / L_eval)        (section 1)
  mirror ratio  M = (W / L)_mirror / (W / L)_diode footer                          (section 3)

mu_n / mu_p is the n/p drive ratio measured in this process (tech/process.yaml). Keepers keep the
pfet row's width and are weakened by length; the diode footer and the mirror share L and finger
width (a matched pair) and M is set by their finger counts.

The same sizes serve the datapath cells of issue 6 (hand-written schematics in cells/spice/):

- ONES8 (all-ones detect): two footed 4-input stacks, each on its own dynamic node, and a static
  NOR2 of the two nodes. Why not one 8-stack: nine devices in series (with the footer) make the
  evaluation about four times slower (series resistance and the diffusion of seven inner nodes
  both grow with the stack), and the charge of seven inner nodes shared with the dynamic node
  when the upper inputs rise alone would pull it toward the output inverter's threshold. Two
  stacks of four keep five devices in series; the footer at the bottom of each stack precharges
  the inner nodes whenever the inputs above are high, and lets the inputs be high during
  precharge (an incrementer's inputs are static data). The NOR2 is the cheapest second stage
  (four devices, output low while both nodes are precharged); each node needs its own small
  feedback inverter for its keeper, since the NOR output turns on while only one node has fallen.
  Keeper ratio 0.05 against one evaluation device: 0.25 against the stack of five.
- MCC4 (Manchester carry chain): footed, P and G stable before CLK rises, CIN late; pass pairs
  P[i] and !G[i] in series so that P = G = 1 cannot pull the previous carry node low. The footer
  of bits 1..3 sits above the G device (clocked device on top) so that each G shares diffusion
  with its inverter. Keeper ratio 0.05 (the discharge path is up to eight devices long, the
  keepers release one after the other as the carry ripples).
- PENC8 (priority encoder): footed, every input stable before CLK rises. Schematic
  (cells/spice/penc8.spice, 63 devices, fourth version): four dynamic nodes, no static NOR4,
    h2 = !(IN7 | IN6 | IN5 | IN4)                              Y2 = !h2
    h1 = !(IN7 | IN6 | n5 n4 (IN3 | IN2))                      Y1 = !h1
    h0 = !(IN7 | n6 (IN5 | n4 (IN3 | n2 IN1)))   nested chain  Y0 = !h0
    l2 = !(IN3 | IN2 | IN1 | IN0)                              V  = !(h2 & l2)
  with n6 n5 n4 n2 from static inverters; l2's keeper is gated by V (V is low exactly when h2
  and l2 are both high; once h2 has fallen V is high whatever l2 does, and l2 feeds only V), which
  saves the feedback inverter of the third version. Y0's network is the nested chain of the leading-one
  rule, so each input meets each output node once. Every branch that ends at ground has its own
  CLK footer under its input device: the node between the two is shared by those two devices
  only and needs no contact (a shared foot net, like the dynamic nodes of parallel devices,
  appears at every other contact of its island and must be strapped on the single met1 track of
  the n row, which the strap then takes from every contact under it). Checked on the
  schematic (domino_check, `priority` set: 44 vectors and the 20 ns hold) at tt and ss:
  0 mismatches (fourth version too).
  Layout (library.yaml `route`): one gate row with li1 and met1 cannot carry
  this netlist, whatever the order of its devices: a block with both n and p contacts (an
  output stage, an inverter) is a wall for li1, leaving the met1 rows at 0.72, 1.16, 1.66 and
  2.00; the best order of its units (a footer/input branch pair, an inverter, an output stage
  with precharge and keeper), found by annealing on net-span density, still has 6 signal nets
  plus CLK over one column where 3 met1 and 3 li1 rows are free, and negotiated-congestion
  routing on li1 and met1 (layout/negotiate.py; it converges on ONES8 in 5 passes, HA_1 in 4)
  leaves 150 to 260 contested nodes after 40 passes. Also measured and dropped: the greedy
  router with every net order and with rip-up and reroute, extra grid rows, CLK alone on met2.
  So PENC8 routes on met2 as well: every net may use it (met1 four times dearer, CLK kept off
  li1 and met1), every pin's block-router landing is kept first and the met2 of the via stack
  a block router puts at the end of its met1 escape (M1M2_PR and M2M3_PR, template
  pin_access.escape_pad_met2) stays clear of the cell's met2; negotiated congestion with
  contacts 'few' converges in about 20 passes (110 s). Two tap columns (7.4 and 26.6 um of
  36.8 um) keep LU.2/LU.3 in a row of copies. Its LEF pins carry the met2 of their nets
  (views/lef.py). In a block (block/openroad.py) it is placed first: at 36.8 um it is wider
  than the gap between two kit taps of a row (27.5 um at the 14 um tap distance), and the
  power grid keeps its via stacks off it (their rail-wide met2 would lie 0.07 um from the
  cell's met2; m2.2 is 0.14).
"""
from fractions import Fraction
import math

from ..tech import _load, _number, TECH_DIR, TechError

NMOS = "sky130_fd_pr__nfet_01v8"
PMOS = "sky130_fd_pr__pfet_01v8_hvt"
L_MIN = 0.15
L_STEP = 0.01           # two grid steps: the gate's half-length stays on the 0.005 grid
DEFAULTS = {"w_eval": 0.65, "w_p": 1.0}


def drive_ratio(path=TECH_DIR / "process.yaml"):
    path, data = _load(path)
    if "drive_ratio_n_over_p_hvt" not in data:
        raise TechError(f"{path}: missing field 'drive_ratio_n_over_p_hvt'")
    return _number(path, "drive_ratio_n_over_p_hvt", data["drive_ratio_n_over_p_hvt"])


def keeper_length(ratio, w_keeper, w_eval, l_eval=L_MIN, r=None, fingers=1):
    """L of a keeper of `fingers` fingers of width w_keeper that gives keeper ratio `ratio`
    (eq. 1), rounded up to the L step (the drawn ratio is at most `ratio`)."""
    r = drive_ratio() if r is None else r
    if ratio <= 0:
        raise ValueError(f"keeper ratio must be > 0, got {ratio}")
    length = fingers * w_keeper / (ratio * r * w_eval / l_eval)
    if length < L_MIN - 1e-9:
        raise ValueError(f"keeper ratio {ratio} needs L {length:.3f} < {L_MIN} at W {w_keeper}")
    return round(math.ceil(length / L_STEP - 1e-6) * L_STEP, 4)


def keeper_fingers(ratio, w_keeper, w_eval, l_eval=L_MIN, r=None):
    """Fewest fingers of width w_keeper (at L >= L_MIN) that reach keeper ratio `ratio`."""
    r = drive_ratio() if r is None else r
    return max(1, math.ceil(ratio * r * w_eval / l_eval * L_MIN / w_keeper - 1e-9))


def finger_names(prefix, count, lettered=False):
    """Device names of a device drawn as `count` fingers: prefix + a, b, c ... (always for the
    matched footer and mirror, `lettered`), the bare name for a single keeper finger."""
    if count == 1 and not lettered:
        return [prefix]
    return [prefix + chr(ord("a") + k) for k in range(count)]


def keeper_lines(prefix, gate, count, w, length, body="VPB"):
    return "\n".join(f"{n} dyn {gate} VPWR {body} {PMOS} w={w:g} l={length:g}"
                     for n in finger_names(prefix, count))


def keeper_ratio(l_keeper, w_keeper, w_eval, l_eval=L_MIN, r=None):
    """The ratio a drawn keeper gives (eq. 1), for reports."""
    r = drive_ratio() if r is None else r
    return (w_keeper / l_keeper) / (r * w_eval / l_eval)


def mirror_fingers(ratio, max_fingers=10):
    """(diode fingers, mirror fingers) whose ratio is M (eq. 3), smallest counts."""
    f = Fraction(ratio).limit_denominator(max_fingers)
    if f <= 0:
        raise ValueError(f"mirror ratio must be > 0, got {ratio}")
    return f.denominator, f.numerator


def _fingers(prefix, count, drain, gate, w, body):
    return "\n".join(f"{n} {drain} {gate} VGND {body} {NMOS} w={w:g} l={L_MIN:g}"
                     for n in finger_names("X" + prefix, count, lettered=True))


def sizes(params, tapped=False):
    """Format fields of a domino schematic from its parameters (a tapped cell's nfet body is
    VGND: its own taps tie the substrate to the rail)."""
    body = "VGND" if tapped else "VNB"
    p = dict(DEFAULTS, **params)
    out = {"w_eval": p["w_eval"], "w_p": p["w_p"], "w_keep": p.get("keeper_w", p["w_p"])}
    n_keep = keeper_fingers(p["keeper_ratio"], out["w_keep"], p["w_eval"])
    out["l_keep"] = keeper_length(p["keeper_ratio"], out["w_keep"], p["w_eval"], fingers=n_keep)
    out["n_keep"] = n_keep
    out["keeper"] = keeper_lines("XMPkeep", "OUT", n_keep, out["w_keep"], out["l_keep"])
    if "keeper2_ratio" in p:
        n_keep2 = keeper_fingers(p["keeper2_ratio"], p["w_p"], p["w_eval"])
        out["l_keep2"] = keeper_length(p["keeper2_ratio"], p["w_p"], p["w_eval"], fingers=n_keep2)
        out["n_keep2"] = n_keep2
        out["keeper2"] = keeper_lines("XMPk2", "kn", n_keep2, p["w_p"], out["l_keep2"])
    if "mirror_ratio" in p:
        n_diode, n_mirror = mirror_fingers(p["mirror_ratio"])
        if "diode_fingers" in p:                 # scale both, keeping M
            n_mirror = n_mirror * p["diode_fingers"] / n_diode
            n_diode = p["diode_fingers"]
            if n_mirror != int(n_mirror):
                raise ValueError(f"mirror ratio {p['mirror_ratio']} needs a whole number of "
                                 f"mirror fingers with {n_diode} diode fingers")
            n_mirror = int(n_mirror)
        out.update(n_diode=n_diode, n_mirror=n_mirror,
                   diode_fingers=_fingers("M1", n_diode, "foot", "foot", p["w_eval"], body),
                   mirror_fingers=_fingers("M2", n_mirror, "dyn", "foot", p["w_eval"], body))
    return out


def render(text, params, tapped=False):
    return text.format(**sizes(params, tapped))


# devices drawn as fingers whose count follows the parameters: sizes() key -> name prefix
FINGERED = {"n_keep": "XMPkeep", "n_keep2": "XMPk2", "n_diode": "XM1", "n_mirror": "XM2"}
LETTERED = {"n_diode", "n_mirror"}


def _finger_of(name, prefix):
    return name == prefix or (name[:-1] == prefix and name[-1].isalpha() and name[-1].islower())


def expand_slots(slots, params, tapped=False):
    """The slots of a parameter variant: each fingered device (keeper, diode footer, mirror)
    takes as many slots as the variant's finger count, where its first finger was; a finger
    that shares its column with another device keeps that column for the first finger only.
    An odd change of count puts a diffusion break after the fingers."""
    counts = sizes(params, tapped)
    out = list(slots)
    for key, prefix in FINGERED.items():
        if key not in counts:
            continue
        names = finger_names(prefix, counts[key], lettered=key in LETTERED)
        placed = []
        for k, slot in enumerate(out):
            if isinstance(slot, list) and any(d != "-" and _finger_of(d, prefix) for d in slot):
                placed.append(k)
        if not placed or len(placed) == len(names) and all(
                names[j] in out[k] for j, k in enumerate(placed)):
            continue
        row = next(i for i, d in enumerate(out[placed[0]]) if d != "-" and _finger_of(d, prefix))
        new = []
        for k, slot in enumerate(out):
            if k not in placed:
                new.append(slot)
                continue
            rest = [d if i != row else "-" for i, d in enumerate(slot)]
            if k == placed[0]:
                first_slot = list(slot)
                first_slot[row] = names[0]
                new.append(first_slot)
                for n in names[1:]:
                    extra = ["-", "-"]
                    extra[row] = n
                    new.append(extra)
                end = len(new)
            elif rest != ["-", "-"]:
                new.append(rest)
        # an odd change of finger count turns the diffusion chain around: the fingers' far
        # end no longer meets its neighbour on the same net, so a break separates them
        nxt = new[end] if end < len(new) else None
        if (len(names) - len(placed)) % 2 and isinstance(nxt, list) and nxt[row] != "-":
            new.insert(end, "break")
        out = new
    return out
