"""Decks for the command benches, run on the netlist that the sign-off hands over.

The powered state comes from a transient that powers FULCRA up from zero: a
plain Newton solve lands on the unstable states between off and on that every
bandgap has. A trim search steps the pins through all codes of one trim in
the same transient (the fixture's sweep), one code each slot, and reads the
average of the last 2 us of each slot. Figures over temperature come from DC
sweeps that start from the state at the end of a power-up at 27 C.
"""
import os
from pathlib import Path

from . import dc_sweep
from .dc_sweep import KICK_RELEASED_V
from .ngspice import NgspiceError, figures, run, wrdata
from .trim import nearest_code

SLOT = 20e-6          # one code, settles in under 10 us at typ
START = 100e-6        # power-up before the first step
WINDOW = 2e-6         # averaging window at the end of a slot
EARLY = 6e-6          # second window, this far before the end
SETTLED_V = 0.2e-3    # VREF change between the two windows
SETTLED_REL = 2e-3    # IOUT relative change between the two windows
GOOD_VREF = (0.9, 1.5)
VREF_TARGET = 1.200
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


def deck(env: dict, title: str, supply: str, fixture: str, control: list, extra=()) -> str:
    """A deck with the sign-off's header and netlist, FULCRA in its fixture."""
    root = env["root"]
    lines = [
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {root / 'spice' / 'fulcra.sp'}",
        f".include {root / 'bench' / 'fixture.sp'}",
        f"Vsupply sup 0 {supply}",
        f"Xfix sup vref iout fixture {fixture}",
        *extra,
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slot_ends(count: int, start: float = START, slot: float = SLOT) -> list:
    """End time of each code's slot in a sweep."""
    return [start + (n + 1) * slot for n in range(count)]


def sample(tag: str, end: float) -> list:
    """Control lines that print VREF, IOUT and the kick over the window ending at end."""
    late = f"from={end - WINDOW:.9g} to={end:.9g}"
    early = f"from={end - EARLY - WINDOW:.9g} to={end - EARLY:.9g}"
    lines = [
        f"meas tran vref_{tag} avg v(vref) {late}",
        f"meas tran early_vref_{tag} avg v(vref) {early}",
        f"meas tran iout_{tag} avg i({IOUT_METER}) {late}",
        f"meas tran early_iout_{tag} avg i({IOUT_METER}) {early}",
        f"meas tran kick_{tag} max v({KICK_NODE}) {late}",
    ]
    for name in ("vref", "early_vref", "iout", "early_iout", "kick"):
        lines.append(f'echo "{name}_{tag} = $&{name}_{tag}"')
    return lines


def results(log: str, tags: list) -> dict:
    """VREF and IOUT for each tag, after checking that each sample is the good, settled state."""
    kinds = ("vref", "early_vref", "iout", "early_iout", "kick")
    values = figures(log, required=[f"{kind}_{tag}" for tag in tags for kind in kinds])
    out = {}
    for tag in tags:
        vref, kick, iout = values[f"vref_{tag}"], values[f"kick_{tag}"], values[f"iout_{tag}"]
        if not GOOD_VREF[0] <= vref <= GOOD_VREF[1] or kick > KICK_RELEASED_V:
            raise NgspiceError(f"sample {tag}: VREF {vref:.4f} V with the kick at {kick:.3f} V is not the good state")
        drift = abs(vref - values[f"early_vref_{tag}"])
        if drift > SETTLED_V:
            raise NgspiceError(f"sample {tag}: VREF still moving, {drift * 1e3:.3f} mV in {EARLY * 1e6:.0f} us")
        if iout <= 0 or abs(iout - values[f"early_iout_{tag}"]) > SETTLED_REL * iout:
            raise NgspiceError(f"sample {tag}: IOUT {iout:.4g} A not settled or not flowing")
        out[tag] = (vref, iout)
    return out


def simulate(env: dict, name: str, text: str, tags: list) -> dict:
    log = run(text, env["folder"] / name, name=name)
    return results(log, tags)


# The sweeps ramp the supply over 50 us, not the 10 us of the start-up
# bench: some mismatch samples stop at "timestep too small" at Q1 near 9 us
# of a 10 us ramp. A 1 Tohm shunt on every node helps the same way, and so
# does a current tolerance of 0.1 pA: with the default 1 pA, 10 of 30
# samples at typ stopped at Q1 near 20 us into the ramp. With the supply hold
# tried in this revision the step where HOLD let go stopped 6 of 33 runs at Q1
# the same way; a truncation-error tolerance of 1 (default 7) let every one
# finish, and it stays.
POWER_UP = "PWL(0 0 50u {vdd})"
POWER_UP_OPTIONS = "rshunt=1e12 abstol=1e-13 trtol=1"


def sweep(env: dict, name: str, fixture: str, states: int = 32, max_step: str = "0.5u") -> dict:
    """VREF and IOUT of each state of one trim sweep at 27 C, by state number."""
    ends = slot_ends(states)
    control = [f"option temp=27 {POWER_UP_OPTIONS}", f"tran 0.5u {ends[-1]:.9g} 0 {max_step} uic"]
    tags = [f"s{n}" for n in range(states)]
    for tag, end in zip(tags, ends):
        control += sample(tag, end)
    params = f"{fixture} edge=1 slot={SLOT:.9g} start={START:.9g}"
    found = simulate(env, name, deck(env, f"FULCRA {name} trim sweep", POWER_UP, params, control), tags)
    return {n: found[f"s{n}"] for n in range(states)}


def temperatures(env: dict, code: int, temps: list, holds: list, supply: str, name: str = "temperature") -> dict:
    """VREF by (temperature, supply) at one R2 code: one power-up transient per
    temperature, the supply stepped through holds of (end time, level)."""
    control, tags = [], {}
    for i, temp in enumerate(temps):
        control += [f"option temp={temp} {POWER_UP_OPTIONS}", f"tran 0.5u {holds[-1][0]:.9g} uic"]
        for j, (end, vdd) in enumerate(holds):
            tag = f"t{i}_v{j}"
            tags[tag] = (temp, vdd)
            control += sample(tag, end)
    text = deck(env, "FULCRA VREF over temperature and supply", supply,
                f"r2code={code} r4code=8 range=0 edge=1", control)
    log = run(text, env["folder"] / name, name=name)
    found = results(log, list(tags))
    return {tags[tag]: found[tag][0] for tag in tags}


def state_lines(tag: str, end: float) -> list:
    """Control lines that write every vector over the window ending at end to state_{tag}.txt."""
    return [
        f"let cut-tstart = {end - WINDOW:.9g}",
        f"let cut-tstop = {end:.9g}",
        "cutout",
        f"wrdata state_{tag}.txt all",
        "setplot $power_up",
    ]


CORE = "xfix.xbench.xcore."
HOLD_S = 0.1


def hold_lines(path) -> list:
    """Lines that hold VREF and every net of the core at the last row of a state
    file, at the sweep point one step from 27 C on the side that V(hold) gives:
    beyond 27.5 C for +1 and below 26.5 C for -1, so 27 C itself is free.

    Names with a # are the devices' own nodes, which the deck cannot reach.
    """
    lines = ["Vhold hold 0 0"]
    for name, values in wrdata(path).items():
        if name == "vref" or (name.startswith(CORE) and "#" not in name):
            lines.append(f"Bhold{len(lines)} {name} 0 I = {HOLD_S:g}*(v({name}) - {values[-1]:.9g})"
                         f"*((temper - 27 - 0.5*v(hold))*v(hold) > 0)")
    if len(lines) < 3:
        raise NgspiceError(f"{path}: no net of the core")
    return lines


def power_up(env: dict, name: str, fixture: str, supply: str, ends: list, max_step: str = "0.5u") -> tuple:
    """VREF and IOUT at the end of each supply level of a power-up at 27 C, and
    lines that hold the state there, both by tag; ends are (tag, end time)."""
    tags = [tag for tag, _ in ends]
    control = [
        f"option temp=27 {POWER_UP_OPTIONS}",
        f"tran 0.5u {ends[-1][1]:.9g} 0 {max_step} uic",
        "set power_up = $curplot",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for tag, end in ends:
        control += sample(tag, end)
    for tag, end in ends:
        control += state_lines(tag, end)
    folder = env["folder"] / name
    log = run(deck(env, f"FULCRA {name} at 27 C", supply, fixture, control), folder, name=name)
    return results(log, tags), {tag: hold_lines(folder / f"state_{tag}.txt") for tag in tags}


# sweep, start, stop, and the side of 27 C on which the state is held
SWEEPS = (("hot", 27, 125, -1), ("cold", 27, -40, 1))


def temperature_sweeps(env: dict, name: str, level: float, fixture: str, powered: tuple,
                       hold: list, window: tuple) -> tuple:
    """VREF and IOUT by temperature at one supply level, and a line for each
    point off the good state. Each sweep starts one step before 27 C with the
    state held by the lines in hold, which let go at 27 C, and its 27 C point
    must repeat the power-up's (VREF, IOUT)."""
    columns = ["v(vref)", f"v({KICK_NODE})", f"i({IOUT_METER})"]

    # Started from node sets alone, gmin stepping failed in 20 of 79 sweep
    # decks, and a start by ngspice's transient operating point left the sweep
    # 0.13 to 3.5 mV off the state. With the state held by conductances all
    # 318 starts of both benches at the three corners and on every sample went
    # through by gmin stepping, so the first Newton pass is skipped and the
    # transient operating point is off: a start that gmin and source stepping
    # cannot make stops the run.
    control = [
        "option rshunt=1e12 abstol=1e-13 noopiter",
        "optran 0 1 1 0 0 0",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(columns)}",
    ]
    for tag, first, last, side in SWEEPS:
        control += [f"alter vhold dc={side}", *dc_sweep.control(tag, first, last, columns)]
    folder = env["folder"] / name
    log = run(deck(env, f"FULCRA {name} over temperature", f"{level:g}", fixture, control, hold),
              folder, name=name)

    values, faults = {}, [f"{name}: {line}" for line in dc_sweep.restart_faults(log, len(SWEEPS))]
    for tag, first, last, _ in SWEEPS:
        found, bad = dc_sweep.read(folder / f"{tag}.txt", first, last, columns, window)
        bad += dc_sweep.start_faults(found, first, powered)
        values.update(found)
        faults += [f"{name} {tag}: {line}" for line in bad]
    return values, faults


def search_r2(env: dict) -> tuple:
    """R2 code nearest 1.200 V at 27 C, and VREF of every code."""
    states = sweep(env, "r2", "r2code=0 r4code=8 range=0 sweep=1")
    vref = {code: states[code][0] for code in range(32)}
    return nearest_code(vref, VREF_TARGET), vref
