"""The absolute maximum input power from a sweep of the limit bench (`make absmax`).

    python3 -m popra.absmax RUN CORNERS POWERS

reads each run's figures (the `name = number` lines of popra.measure limit, kept by signoff in
RUN/spec/limit/<corner>_asleep_0.0_pin_dbm_<power>/post.log), prints a table of the storage node's
highest value and each device group's peak against its rating, and for each corner the highest
swept power at and below which every run stays within them. A run without its figures fails.
"""
import os
import re
import sys

from popra.measure import LIMIT_GROUPS, V_CLOSE_MAX

FIGURE = re.compile(r"^(\w+) = (\S+)$")
WORST = re.compile(r"^worst (\w+): (\S+)$")


class AbsmaxError(Exception):
    """A run of the sweep is missing or gave no figures."""


def run_folder(run, corner, power):
    return os.path.join(run, "spec", "limit", f"{corner}_asleep_0.0_pin_dbm_{float(power)}")


def read_figures(path):
    """({figure: value}, {"core_vgd": worst device, ...}) from a post.log."""
    if not os.path.isfile(path):
        raise AbsmaxError(f"{path}: no post log (the run did not finish)")
    figs, names = {}, {}
    with open(path) as f:
        for ln in f.read().splitlines():
            m = FIGURE.match(ln.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    raise AbsmaxError(f"{path}: {ln!r} is not a number") from None
                continue
            m = WORST.match(ln.strip())
            if m:
                names[m.group(1)] = m.group(2)
    needed = ["vmax_after_v"] + [f"{g}_vpeak_v" for g, _, _ in LIMIT_GROUPS]
    missing = [n for n in needed if n not in figs]
    if missing:
        raise AbsmaxError(f"{path}: no {', '.join(missing)} (the measure failed)")
    return figs, names


def overs(figs, names):
    """What leaves its limit in one run: a list of 'what value > limit' strings, empty if none."""
    out = []
    if figs["vmax_after_v"] > V_CLOSE_MAX:
        out.append(f"storage {figs['vmax_after_v']:.3f} V > {V_CLOSE_MAX} V")
    for group, _, rating in LIMIT_GROUPS:
        for key in ("vgs", "vgd", "vds"):
            value = figs[f"{group}_{key}_peak_v"]
            if value > rating:
                device = names.get(f"{group}_{key}", "?")
                out.append(f"{group} {device} {key.capitalize()} {value:.3f} V > {rating} V")
    return out


def absolute_maximum(results):
    """Highest power at and below which every run is within its limits: results maps each swept
    power to that run's list of overs (None: no figures). None if the lowest power fails."""
    best = None
    for power in sorted(results):
        if results[power] is None or results[power]:
            break
        best = power
    return best


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m popra.absmax RUN CORNERS POWERS  (CORNERS, POWERS comma-separated)",
              file=sys.stderr)
        return 2
    run, corners = argv[1], argv[2].split(",")
    powers = [float(p) for p in argv[3].split(",")]
    groups = [g for g, _, _ in LIMIT_GROUPS]
    print("| corner | input (dBm) | storage max (V) | " + " | ".join(f"{g} peak (V)" for g in groups)
          + " | within the ratings |")
    print("|---" * (4 + len(groups)) + "|")
    failed = False
    verdicts = {}
    for corner in corners:
        results = {}
        for power in powers:
            try:
                figs, names = read_figures(os.path.join(run_folder(run, corner, power), "post.log"))
            except AbsmaxError as e:
                print(f"absmax: {e}", file=sys.stderr)
                results[power] = None
                failed = True
                print(f"| {corner} | {power:g} | no figures | " + " | ".join("-" for _ in groups) + " | no run |")
                continue
            results[power] = overs(figs, names)
            peaks = [f"{figs[g + '_vpeak_v']:.3f} ({worst_of(figs, names, g)})" for g in groups]
            within = "yes" if not results[power] else "no: " + "; ".join(results[power])
            print(f"| {corner} | {power:g} | {figs['vmax_after_v']:.3f} | " + " | ".join(peaks)
                  + f" | {within} |")
        verdicts[corner] = absolute_maximum(results)
    print()
    for corner, best in verdicts.items():
        print(f"absolute maximum input power, {corner}: {said(best, powers)}")
    bests = list(verdicts.values())
    overall = None if None in bests else min(bests)
    print(f"absolute maximum input power, every corner: {said(overall, powers)}")
    return 1 if failed else 0


def said(best, powers):
    if best is None:
        return f"below {min(powers):g} dBm, the lowest swept"
    if best == max(powers):
        return f"at least {best:g} dBm, the highest swept"
    return f"{best:g} dBm"


def worst_of(figs, names, group):
    """The device that sets the group's largest peak."""
    key = max(("vgs", "vgd", "vds"), key=lambda k: figs[f"{group}_{k}_peak_v"])
    return names.get(f"{group}_{key}", "?")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
