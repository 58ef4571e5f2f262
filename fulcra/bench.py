"""Decks for the command benches, run on the netlist that the sign-off hands over."""
import os
from pathlib import Path

from .ngspice import NgspiceError, figures, run

# Every operating point comes from a transient: the plain Newton solve lands on
# the unstable states between off and on that every bandgap has.
OPERATING_POINT = "optran 0 0 0 100n 300u 0"
GOOD_VREF = (1.0, 1.4)
KICK_RELEASED_V = 0.2
KICK_NODE = "xfix.xbench.xcore.xstartup.kick"
IOUT_METER = "v.xfix.xbench.vmeter"


def environment() -> dict:
    """The sign-off's run settings; a missing one is an error."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise NgspiceError(f"sign-off settings missing: {', '.join(missing)}")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "root": Path.cwd(),
    }


def deck(env: dict, title: str, control: list) -> str:
    root = env["root"]
    lines = [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {root / 'spice' / 'fulcra.sp'}",
        f".include {root / 'bench' / 'fixture.sp'}",
        ".param r2code=16 r4code=8 range=0",
        "Vsupply sup 0 {vdd}",
        "Xfix sup vref iout fixture r2code={r2code} r4code={r4code} range={range} edge=0",
        ".option method=gear reltol=1e-4",
        ".control",
        OPERATING_POINT,
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def point(tag: str, settings: list) -> list:
    """Control lines for one operating point, echoing VREF, IOUT and the kick."""
    return [
        *settings,
        "reset",
        "op",
        f'echo "vref_{tag} = $&v(vref)"',
        f'echo "iout_{tag} = $&i({IOUT_METER})"',
        f'echo "kick_{tag} = $&v({KICK_NODE})"',
    ]


def results(log: str, tags: list) -> dict:
    """VREF and IOUT for each tag, after checking that each point is the good state."""
    values = figures(log, required=[f"{kind}_{tag}" for tag in tags for kind in ("vref", "iout", "kick")])
    out = {}
    for tag in tags:
        vref, kick = values[f"vref_{tag}"], values[f"kick_{tag}"]
        if not GOOD_VREF[0] <= vref <= GOOD_VREF[1] or kick > KICK_RELEASED_V:
            raise NgspiceError(f"point {tag}: VREF {vref:.4f} V with the kick at {kick:.3f} V is not the good state")
        out[tag] = (vref, values[f"iout_{tag}"])
    return out


def simulate(env: dict, name: str, title: str, control: list, tags: list) -> dict:
    log = run(deck(env, title, control), env["folder"] / name, name=name)
    return results(log, tags)
