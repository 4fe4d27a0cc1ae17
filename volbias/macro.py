import re
from pathlib import Path

from volbias.bench import TARGET, UNTRIMMED, running
from volbias.ngspice import NgspiceError
from volbias.trim import trim

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
COUNT_SOURCE = "vcount count 0 {count}"


def deck(corner, supply, count=UNTRIMMED, nodeset=""):
    fixture = FIXTURE.read_text()
    if COUNT_SOURCE not in fixture:
        raise NgspiceError(f"{FIXTURE} has no line '{COUNT_SOURCE}'")
    return "\n".join([
        f"volbias at {corner['name']}",
        corner["header"],
        corner["netlist"],
        fixture.replace(COUNT_SOURCE, f"vcount count 0 {count}"),
        supply,
        nodeset,
        ".end",
    ])


class Macro:
    """The whole macro in one ngspice process, read at operating points."""

    def __init__(self, session, corner):
        self.session = session
        self.corner = corner
        self.state = {"count": UNTRIMMED, "vdd": corner["vdd"], "temp": None, "hold": corner["vdd"] / 2}
        self.session.command(f"setcs sourcepath = ( {ROOT} )")
        self._load()
        self._op()
        self._load(self._nodeset())

    @property
    def count(self):
        return self.state["count"]

    def _load(self, nodeset=""):
        supply = f"vdd vdd 0 {self.state['vdd']}"
        self.session.load(deck(self.corner, supply, count=self.state["count"], nodeset=nodeset))
        if self.state["temp"] is not None:
            self.session.command(f"option temp={self.state['temp']}")
        for k in range(1, 5):
            self.session.alter(f"vout{k}", self.state["hold"])

    def _nodeset(self):
        values = []
        for name in self.session.names():
            if re.fullmatch(r"[\w.]+", name) and name not in ("0", "count"):
                values.append(f"v({name})={self.session.vector(name)[0]:.6g}")
        if not values:
            raise NgspiceError("the operating point has no node voltages")
        return ".nodeset " + "\n+ ".join(values)

    def _op(self):
        lines = self.session.op()
        if self.session.used_transient_op:
            raise NgspiceError("the operating point fell back to a transient one")
        outputs = [-self.session.vector(f"i(vout{k})")[0] for k in range(1, 5)]
        running(outputs[0], self.session.vector("xdut.xstartup.kickb")[0], self.state["vdd"])

        # each operating point starts from the nodesets, and once it is far from them gmin
        # stepping takes over (3 to 20 s), so the deck is reseeded with the new solution (3 s)
        if any("gmin stepping" in line for line in lines):
            self._load(self._nodeset())
        return outputs

    def set(self, count=None, vdd=None, temp=None, hold=None):
        if count is not None:
            self.session.alter("vcount", count)
            self.state["count"] = count
        if vdd is not None:
            self.session.alter("vdd", vdd)
            self.state["vdd"] = vdd
        if temp is not None:
            self.session.command(f"option temp={temp}")
            self.state["temp"] = temp
        if hold is not None:
            for k in range(1, 5):
                self.session.alter(f"vout{k}", hold)
            self.state["hold"] = hold

    def outputs(self, **conditions):
        self.set(**conditions)
        return self._op()

    def read(self, count):
        return self.outputs(count=count)[0]


def production_trim(session, conditions):
    """Trim at 1.2 V and 27 C with output 1 read at vdd/2, and leave the kept count set."""
    macro = Macro(session, {**conditions, "vdd": 1.2})
    macro.set(temp=27)
    result = trim(macro.read)
    macro.set(count=result.count)
    return macro, result


def error_pct(current):
    return 100 * (current / TARGET - 1)
