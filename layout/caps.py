"""Extracted wiring capacitance of the tank nets of wq_core, and the quadrature error it implies.

Reads the flat netlist that `signoff extract signoff/wq_core.toml wq_core` writes, sums every
capacitor on ip, in, qp and qn (to ground and to other nets: a capacitor between two of them
counts on both), and prints each net, each tank's p - n difference and the difference between
the tanks, side for side. As a check it also prints each tank's differential capacitance, in
which the p - n capacitor counts whole and the rest in series: C_pn + C_p' C_n' / (C_p' + C_n'),
with C_p' = C_p - C_pn, against 0.92 pF; and the capacitive coupling between the tanks,
(C_ip,qp + C_in,qn) - (C_ip,qn + C_in,qp), which couples them like a Gmc pair and must be near 0.

The error is the project's measured sensitivity (design review D5 and D8): a -2.66% coil error on
stage 1 (I) moved the quadrature error by +3.08 deg at tt, so dL/L or dC/C of -1% on the I tank
is +1.16 deg. C is the tank's 1.85 pF a side single-ended (0.92 pF differential); the I - Q
difference a side is ((C_ip + C_in) - (C_qp + C_qn)) / 2.

Usage: python layout/caps.py [build/extracted/wq_core.spice]; exits non-zero on a missing file,
a capacitor line it cannot read, or a tank net with no capacitor.
"""
import re
import sys

NETS = ("ip", "in", "qp", "qn")
C_SIDE = 1.85e-12               # tank capacitance a side, single-ended
C_DIFF = 0.92e-12               # the same tank, differential
DEG_PER_PCT = 3.08 / 2.66       # quadrature error per 1% of C (or L) on the I tank, deg (sign below)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnuma])?[a-zA-Z]*$", re.I)


def value(text):
    m = NUMBER.match(text)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    scale = 1e6 if (m.group(2) or "").lower() == "meg" else SUFFIX[(m.group(2) or "").lower()]
    return float(m.group(1)) * scale


def lines(text):
    """SPICE lines with their '+' continuations joined, comments dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def tank_caps(text):
    pairs = ("ip-in", "qp-qn", "ip-qp", "in-qn", "ip-qn", "in-qp")
    caps = dict.fromkeys(NETS + pairs, 0.0)
    found = dict.fromkeys(NETS, False)
    for line in lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"capacitor line with too few fields: {line!r}")
        a, b, c = fields[1], fields[2], value(fields[3])
        for net in {a, b} & set(NETS):
            caps[net] += c
            found[net] = True
        for pair in pairs:
            if {a, b} == set(pair.split("-")):
                caps[pair] += c
    missing = [net for net in NETS if not found[net]]
    if missing:
        raise ValueError(f"no capacitor on {', '.join(missing)}: not wq_core's extracted netlist?")
    return caps


def report(caps):
    f = 1e15
    side_i = (caps["ip"] + caps["in"]) / 2
    side_q = (caps["qp"] + caps["qn"]) / 2
    rel = (side_i - side_q) / C_SIDE
    err = -DEG_PER_PCT * rel * 100

    def diff(p, n):
        cpn = caps[f"{p}-{n}"]
        a, b = caps[p] - cpn, caps[n] - cpn
        return cpn + a * b / (a + b)
    diff_i, diff_q = diff("ip", "in"), diff("qp", "qn")
    rel_d = (diff_i - diff_q) / C_DIFF
    out = [f"C_{net} = {caps[net] * f:.2f} fF" for net in NETS]
    out += [f"I tank p - n = {(caps['ip'] - caps['in']) * f:.2f} fF",
            f"Q tank p - n = {(caps['qp'] - caps['qn']) * f:.2f} fF",
            f"I - Q a side = {(side_i - side_q) * f:.3f} fF",
            f"dC/C = {rel * 100:.4f} % of {C_SIDE * 1e12:.2f} pF a side",
            f"implied quadrature error = {err:.4f} deg",
            f"check, differential: I {diff_i * f:.2f} fF, Q {diff_q * f:.2f} fF, dC/C = {rel_d * 100:.4f} % "
            f"of {C_DIFF * 1e12:.2f} pF, {-DEG_PER_PCT * rel_d * 100:.4f} deg",
            f"I-Q coupling (ip,qp + in,qn) - (ip,qn + in,qp) = "
            f"{(caps['ip-qp'] + caps['in-qn'] - caps['ip-qn'] - caps['in-qp']) * f:.3f} fF"]
    return "\n".join(out)


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/wq_core.spice"
    try:
        with open(path) as fh:
            text = fh.read()
        print(report(tank_caps(text)))
    except (OSError, ValueError) as e:
        print(f"caps: {path}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
