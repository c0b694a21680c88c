"""The tester's trim at 60 C and the trip search, run on the analog core in one session."""
import os

from . import decks, search, trim
from .ngspice import Session, SimulationError

TRIM_TEMPERATURE = 60.0
TRIP_INDEX = {10.0: 0, 35.0: 1, 85.0: 2, 95.0: 3, 105.0: 4}
# the operating-point crossing to 5 mC, a tenth of the finest clocked tolerance (0.02 C)
STATIC_TOLERANCE_C = 0.005


class Core:
    """The analog core deck loaded in a Session, selects moved by altering their tie sources."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.params = {}

    def set(self, **params):
        # alter moves the tie sources in place; alterparam would need a reset, which
        # reloads the kit models (about 1.5 s a step)
        for name, value in params.items():
            if value not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, not {value}")
            self.session.command(f"alter v{name} dc={(1 - value) * self.vdd:g}")
            self.params[name] = value

    def supply(self, volts):
        """Move VDD, every tie source and the comparator clock's high level to a new supply."""
        if not 1.0 < volts < 2.5:
            raise ValueError(f"supply {volts} V is outside the kit's 1.8 V devices")
        self.vdd = volts
        self.session.command(f"alter vvdd dc={volts:g}")
        self.session.command(f"alter @vclk[pulse] = [ 0 {volts:g} {decks.CLOCK_AT:g} 1n 1n 10u 20u ]")
        # every tie moves, also those still at the deck's default of 0
        self.set(**{param: self.params.get(param, 0) for _, _, param in decks.SELECTS})

    def temperature(self, celsius):
        self.session.command(f"option temp={celsius:g}")

    def read_atest(self):
        return self.session.op(["v(atest)"])["v(atest)"]

    def select_code(self, code):
        self.set(**{f"p_t{bit}": level for bit, level in enumerate(trim.select_bits(code))})

    def select_reference(self, index):
        self.set(**{f"p_r{i}": int(i == index) for i in range(5)})

    def select_monitor(self, index):
        self.set(**{f"p_m{i}": int(i == index) for i in range(3)})


def tester_trim(core):
    """Read V35, V85 and VTEMP at every code through the buffer; return the code and readings."""
    core.temperature(TRIM_TEMPERATURE)
    core.set(p_aen=1, p_ben=1)
    core.select_monitor(2)
    core.select_reference(1)
    v35 = core.read_atest()
    core.select_reference(2)
    v85 = core.read_atest()
    goal = trim.target(v35, v85)
    core.select_monitor(0)
    readings = {}
    for code in trim.CODES:
        core.select_code(code)
        readings[code] = core.read_atest()
    code = trim.nearest_code(readings, goal)
    return code, {"v35": v35, "v85": v85, "target": goal, "readings": readings}


def comparator_hot(core, celsius, settle=3e-6):
    """One transient at a temperature: the comparator's decision after its clock edge."""
    core.temperature(celsius)
    core.session.command(f"tran 20n {settle:g}")
    level = core.session.value("v(cmp)")
    if 0.3 * core.vdd < level < 0.7 * core.vdd:
        raise SimulationError(f"comparator undecided at {celsius} C: {level:.3f} V")
    core.session.command("destroy all")
    return level > 0.5 * core.vdd


def _comparing(core, code, trips):
    """The core set for decisions at a code, buffer and monitor off; the trips to search."""
    core.set(p_aen=1, p_ben=0)
    core.select_monitor(-1)
    core.select_code(code)
    return (trips or TRIP_INDEX).items()


def trip_temperatures(core, code, span=25.0, tolerance=0.02, trips=None):
    """Each trip temperature at a code, buffer and monitor off: the operating-point crossing of VTEMP
    and VREFSEL by secant steps (about four operating points), then the clocked comparator confirms
    it with its offset and kickback, two transients half a tolerance either side of the crossing
    moved by the offset that the trip before showed; where they disagree the search widens."""
    found = {}
    offset = 0.0
    for trip_c, index in _comparing(core, code, trips):
        core.select_reference(index)
        static = search.falling_root(lambda t: crossing_margin(core, t), trip_c - span, trip_c + span,
                                     trip_c - 1.0, trip_c + 1.0, STATIC_TOLERANCE_C)
        found[trip_c] = search.confirm(lambda t: comparator_hot(core, t), static + offset,
                                       trip_c - span, trip_c + span, tolerance)
        offset = found[trip_c] - static
    return found


def corner_code(env, work):
    """The tester's code at 60 C on this corner's analog core, in a session of its own."""
    session = Session(os.path.join(work, "ngspice.log"))
    session.load(decks.write(os.path.join(work, "core.sp"),
                             decks.core_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], work)))
    code, _ = tester_trim(Core(session, float(env["SIGNOFF_VDD"])))
    return code


def crossing_margin(core, celsius):
    """Operating point at a temperature: VTEMP less the selected reference, falling as it warms."""
    core.temperature(celsius)
    found = core.session.op(["v(xcore.vtemp)", "v(xcore.vrefsel)"])
    return found["v(xcore.vtemp)"] - found["v(xcore.vrefsel)"]
