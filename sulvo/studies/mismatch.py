# ==========================================================================
# mismatch.py  threshold mismatch budget of adc_clock by device group
# ==========================================================================

import csv
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench import ngspice
from sulvo.bench.figures import BenchError, RunLog, operating_point
from sulvo.bench.measure import MeasureError
from sulvo.bench.points import BEGIN, END, VECTOR, PointsError, deck_corners, limits_of
from sulvo.bench.spec import LOAD

CONFIG      = "signoff/adc_clock_sky130.toml"
DECK        = "benches/mc.sp"
POINT       = "benches/point.inc"
TOP         = "adc_clock"
EXPECTED    = 200e6
SHIFT_MV    = 5.0
FOLDER      = "budget"
TABLE       = "budget.csv"
NOMINAL     = "mm_nominal"
MODELS      = "models_fet.spice"
GLOBALS     = "models_global.spice"
COEFFICIENT = "sw_mm_vth0_{model}"
SHIFTED     = "_mm"
COPIES      = "models_mm.spice"
COLUMNS     = ("slug", "name", "pattern", "gate", "drain_source", "model", "w_um", "l_um", "mult", "count", "devices",
               "sensitivity_per_v", "sigma_vt_mv", "contribution_pct", "share_pct")

# Stage indices are folded so that one device of every stage forms a group.
# The reference stage exports its source nodes as psx and nsx, and the ring
# closes on osc, so those nets are folded into the stage patterns as well.
STAGED  = re.compile(r"^(xring_[a-z]+)\d+")
ALIASES = {"xring_psx": "xring_xs#_ps", "xring_nsx": "xring_xs#_ns", "osc": "xring_n#"}

# readable names of known patterns: (polarity, gate, drain and source nets)
NAMES = {
    ("pfet", "vbp", ("VDD", "pref")):                   ("pref_units", "PMOS reference units"),
    ("nfet", "vbn", ("VSS", "nref")):                   ("nref_units", "NMOS reference units"),
    ("pfet", "vbp", ("VDD", "xbias_p2")):               ("mop", "mop, PMOS mirror output towards NREF"),
    ("pfet", "xbias_vcp", ("vbn", "xbias_p2")):         ("mopc", "mopc, cascode of mop"),
    ("pfet", "xbias_vcp", ("pref", "vbp")):             ("mrpc", "mrpc, cascode of the PMOS reference"),
    ("nfet", "xbias_vcn", ("nref", "vbn")):             ("mrnc", "mrnc, cascode of the NMOS reference"),
    ("nfet", "VCTRL", ("vbp", "xbias_sd")):             ("mvi", "mvi, V-to-I device"),
    ("nfet", "VCTRL", ("VSS", "xbias_sd")):             ("mdegc", "mdegc, degeneration on VCTRL"),
    ("pfet", "vbp", ("VDD", "xbias_vcn")):              ("mvcn", "PMOS source of the NMOS cascode bias"),
    ("nfet", "xbias_vcn", ("VSS", "xbias_vcn")):        ("mcn", "mcn, NMOS cascode bias diode"),
    ("pfet", "xbias_vcp", ("VDD", "xbias_vcp")):        ("mbp", "mbp, PMOS cascode bias diode"),
    ("nfet", "vbn", ("VSS", "xbias_vcp")):              ("mbn", "mbn, NMOS source of the PMOS cascode bias"),
    ("pfet", "vbp", ("VDD", "xbias_sx")):               ("mspb", "mspb, start-up pull-up on VBP"),
    ("pfet", "vbn", ("xbias_su", "xbias_sx")):          ("mspn", "mspn, start-up pull-up on VBN"),
    ("nfet", "vbn", ("VSS", "xbias_su")):               ("msdn", "msdn, start-up detector on VBN"),
    ("nfet", "xbias_su", ("VSS", "xbias_vcp")):         ("mssw", "mssw, start-up switch on the PMOS cascode gate"),
    ("pfet", "vbp", ("VDD", "xring_xs#_ps")):           ("stage_psource", "stage PMOS sources"),
    ("nfet", "vbn", ("VSS", "xring_xs#_ns")):           ("stage_nsource", "stage NMOS sources"),
    ("pfet", "xring_n#", ("xring_n#", "xring_xs#_ps")): ("stage_pinv", "stage inverter PMOS"),
    ("nfet", "xring_n#", ("xring_n#", "xring_xs#_ns")): ("stage_ninv", "stage inverter NMOS"),
    ("pfet", "xring_n#", ("VDD", "xring_ld#")):         ("stage_pload", "stage load PMOS"),
    ("nfet", "xring_n#", ("VSS", "xring_ld#")):         ("stage_nload", "stage load NMOS"),
    ("pfet", "xring_n#", ("VDD", "oscb")):              ("buffer_p1", "output buffer, first PMOS"),
    ("nfet", "xring_n#", ("VSS", "oscb")):              ("buffer_n1", "output buffer, first NMOS"),
    ("pfet", "oscb", ("OUT", "VDD")):                   ("buffer_p2", "output buffer, second PMOS"),
    ("nfet", "oscb", ("OUT", "VSS")):                   ("buffer_n2", "output buffer, second NMOS"),
}


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    mult: float


@dataclass
class Group:
    slug: str
    name: str
    pattern: str
    gate: str
    nets: tuple
    devices: list
    sensitivity: float = math.nan
    sigma: float = math.nan

    @property
    def model(self):
        return self.devices[0].model

    @property
    def count(self):
        return len(self.devices)

    @property
    def contribution(self):
        return abs(self.sensitivity) * self.sigma / math.sqrt(self.count)


def bench_options(top):
    """The options of a command bench that stand in for signoff's variables when it runs alone."""
    top.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR")
    top.add_argument("--netlist", help="extracted netlist, in place of SIGNOFF_NETLIST")
    top.add_argument("--header", help="model and corner header, in place of SIGNOFF_HEADER")
    top.add_argument("--corner", help="corner name, in place of SIGNOFF_CORNER")
    top.add_argument("--vdd", type=float, help="supply in V, in place of SIGNOFF_VDD")


def parser():
    top = Parser(prog="python3 -m sulvo.studies.mismatch",
                 description="threshold mismatch budget of adc_clock at the kept 200 MHz point of a corner")
    bench_options(top)
    top.add_argument("--kit-models", help="folder of the kit's MOS models, in place of the one the header includes")
    top.add_argument("--shift", type=float, default=SHIFT_MV, help="threshold shift of each group in mV")
    top.add_argument("--config", default=CONFIG, help="signoff configuration whose corners the points table follows")
    top.add_argument("--deck", default=DECK, help="mc bench deck with the kept points")
    return top


# --------------------------------------------------------------------------
# netlist and groups
# --------------------------------------------------------------------------
def joined_lines(text):
    """Lines with their continuations, comment lines dropped first as the kit puts them between the two."""
    kept = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\+", " ", "\n".join(kept)).splitlines()


def top_span(lines, where="netlist"):
    """Indices of the .subckt line of the block and of its .ends line."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [word.lower() for word in line.split()[:2]] == [".subckt", TOP]]
    if len(starts) != 1:
        raise BudgetError(f"{where}: {len(starts)} subcircuits {TOP}, expected one")
    for index in range(starts[0] + 1, len(lines)):
        if line_word(lines[index]) == ".subckt":
            break
        if line_word(lines[index]) == ".ends":
            return starts[0], index
    raise BudgetError(f"{where}: the subcircuit {TOP} has no .ends line of its own")


def line_word(line):
    return line.split()[0].lower() if line.split() else ""


def parse_devices(text, where="netlist"):
    """Every MOS of the block, the kit subcircuits called by X lines."""
    devices = []
    lines = joined_lines(text)
    start, end = top_span(lines, where)
    for line in lines[start + 1:end]:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        positional = [field for field in fields if "=" not in field]
        model = positional[-1]
        if not re.search(r"__[np]fet_", model):
            continue
        if len(positional) != 6:
            raise BudgetError(f"{where}: {fields[0]} has {len(positional) - 2} terminals, expected 4")
        values = {}
        for field in fields[1:]:
            if "=" in field:
                key, _, value = field.partition("=")
                values[key.lower()] = value
        if "m" in values:
            raise BudgetError(f"{where}: {fields[0]} carries m={values['m']}, which the budget does not count")
        try:
            w, l = float(values["w"]), float(values["l"])
            mult = float(values.get("mult", 1))
        except KeyError as missing:
            raise BudgetError(f"{where}: {fields[0]} has no {missing.args[0]}") from None
        except ValueError:
            raise BudgetError(f"{where}: {fields[0]} has a w, l or mult that is not a number") from None
        drain, gate, source, body = positional[1:5]
        devices.append(Device(fields[0], drain, gate, source, body, model, w, l, mult))
    if not devices:
        raise BudgetError(f"{where}: no MOS devices")
    return devices


def dummy(device):
    return len({device.drain, device.gate, device.source, device.body}) == 1


def folded(net):
    net = STAGED.sub(r"\1#", net)
    return ALIASES.get(net, net)


def polarity(model):
    return "pfet" if "__pfet" in model else "nfet"


def short_model(model):
    return model.partition("__")[2] or model


def slug_of(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def groups_of(devices):
    """Every non-dummy device grouped by model, size, gate net and drain and source nets."""
    found = {}
    for device in devices:
        if dummy(device):
            continue
        nets = tuple(sorted({folded(device.drain), folded(device.source)}))
        key = (device.model, device.w, device.l, device.mult, folded(device.gate), nets)
        found.setdefault(key, []).append(device)

    groups = []
    for (model, w, l, mult, gate, nets), members in sorted(found.items()):
        pattern = f"{short_model(model)} w={w:g} l={l:g} g={gate} ds={','.join(nets)}"
        if mult != 1:
            pattern += f" mult={mult:g}"
        slug, name = NAMES.get((polarity(model), gate, nets), (None, None))
        groups.append(Group(slug or slug_of(pattern), name or pattern, pattern, gate, nets, members))

    # a named pattern met at two sizes keeps both groups apart
    slugs = [group.slug for group in groups]
    for group in groups:
        if slugs.count(group.slug) > 1:
            group.slug = slug_of(group.pattern)
    return groups


# --------------------------------------------------------------------------
# kit coefficients
# --------------------------------------------------------------------------
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
AGAUSS     = re.compile(r"agauss\s*\([^()]*\)", re.IGNORECASE)
DELVTO     = re.compile(r"(\bdelvto\s*=\s*\{)([^}]*)\}", re.IGNORECASE)
FUNCTIONS  = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp, "log": math.log}


def global_parameters(text):
    """name = value of every .param line of the kit's global parameters, names in lower case."""
    values = {}
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".param"):
            inside = True
            stripped = stripped[len(".param"):]
        elif stripped.startswith("+") and inside:
            stripped = stripped[1:]
        else:
            inside = False
            continue
        stripped = stripped.split(";")[0]
        for name, value in ASSIGNMENT.findall(stripped):
            values[name.lower()] = value.strip("{}'")
    return values


def coefficient(parameters, model, where="kit"):
    name = COEFFICIENT.format(model=model).lower()
    if name not in parameters:
        raise BudgetError(f"{where}: no {name}, so the mismatch of {model} is unknown")
    try:
        return float(parameters[name])
    except ValueError:
        raise BudgetError(f"{where}: {name} = {parameters[name]!r} is not a number") from None


def subckt_assignments(text, model, where="kit"):
    """Parameters and instance values of the kit subcircuit of a model, names in lower case."""
    lines = joined_lines(text)
    start = [index for index, line in enumerate(lines)
             if line.split()[:2] and line.split()[0].lower() == ".subckt" and line.split()[1].lower() == model.lower()]
    if len(start) != 1:
        raise BudgetError(f"{where}: {len(start)} subcircuits {model}, expected one")
    assignments = {}
    for line in lines[start[0] + 1:]:
        fields = line.split()
        if fields and fields[0].lower().startswith(".ends"):
            break
        if not fields or line.lstrip().startswith("*"):
            continue
        for name, value in ASSIGNMENT.findall(line):
            assignments[name.lower()] = value.strip("{}'")
    return assignments


class Scope(dict):
    """Names of a kit expression resolved on demand; corner parameters (sw_*) read 0."""

    def __init__(self, expressions, fixed):
        super().__init__(fixed)
        self.expressions = expressions
        self.open = set()

    def __missing__(self, name):
        if name in FUNCTIONS:
            raise KeyError(name)
        if name in self.expressions and name not in self.open:
            self.open.add(name)
            value = evaluate(self.expressions[name], self)
            self.open.discard(name)
            self[name] = value
            return value
        if name.startswith("sw_"):
            return 0.0
        raise BudgetError(f"the kit expression uses {name}, which is not known")


def evaluate(expression, scope):
    text = expression.lower().replace("^", "**")
    if re.search(r"[^\w\s.+\-*/(),]", text):
        raise BudgetError(f"kit expression {expression[:60]!r} holds an unknown operator")
    try:
        return float(eval(text, {"__builtins__": {}, **FUNCTIONS}, scope))
    except BudgetError:
        raise
    except Exception as error:
        raise BudgetError(f"kit expression {expression[:60]!r} cannot be evaluated: {error}") from None


def threshold_sigma(device, assignments, parameters, mismatch_factor=1.0, where="kit"):
    """The standard deviation in V of the threshold shift that the kit draws for one device.

    The kit's delvto is linear in its AGAUSS draw, so its slope is read as
    the difference between a draw of 1 and a draw of 0.
    """
    model = device.model
    name = COEFFICIENT.format(model=model).lower()
    value = coefficient(parameters, model, where)
    expressions = {key: AGAUSS.sub("draw", text) for key, text in assignments.items()}
    if "delvto" not in expressions:
        raise BudgetError(f"{where}: {model} sets no delvto")
    if name not in " ".join(expressions.values()).lower():
        raise BudgetError(f"{where}: the delvto of {model} does not use {name}")

    def delvto(draw):
        fixed = {"l": device.l, "w": device.w, "mult": device.mult, "draw": draw, name: value,
                 "mismatch_factor": mismatch_factor, "mc_mm_switch": 1.0}
        return evaluate(expressions["delvto"], Scope(expressions, fixed))

    sigma = abs(delvto(1.0) - delvto(0.0))
    if not sigma > 0:
        raise BudgetError(f"{where}: the delvto of {model} does not follow its mismatch draw")
    return sigma


def kit_folder(given, header):
    """The folder of the MOS models that the header includes, or the one given."""
    if given:
        return Path(given)
    found = re.findall(rf"^\s*\.include\s+['\"]?(\S+?/{MODELS})['\"]?\s*$",
                       Path(header).read_text(errors="replace"), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise BudgetError(f"{header}: includes {MODELS} {len(found)} times, expected once")
    return Path(found[0]).parent


def kit_texts(folder):
    folder = Path(folder)
    texts = {}
    for name in (MODELS, GLOBALS):
        if not (folder / name).is_file():
            raise BudgetError(f"{folder / name}: no such file")
        texts[name] = (folder / name).read_text(errors="replace")
    return texts


def group_sigmas(groups, texts, mismatch_factor=1.0):
    parameters = global_parameters(texts[GLOBALS])
    for group in groups:
        device = group.devices[0]
        assignments = subckt_assignments(texts[MODELS], device.model, MODELS)
        group.sigma = threshold_sigma(device, assignments, parameters, mismatch_factor, GLOBALS)


# --------------------------------------------------------------------------
# kept point
# --------------------------------------------------------------------------
def kept_point(deck_text, corners, corner, where="deck"):
    """The VCTRL that the points table keeps for a corner, corners in corner_index order."""
    lines = deck_text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise BudgetError(f"{where}: expected one points table between its markers")
    table = lines[lines.index(BEGIN) + 1:lines.index(END)]
    found = [line.split()[3:] for line in table if line.split()[:3] == ["compose", VECTOR, "values"]]
    if len(found) != 1:
        raise BudgetError(f"{where}: {len(found)} lines compose {VECTOR}, expected one")
    try:
        values = [float(value) for value in found[0]]
    except ValueError:
        raise BudgetError(f"{where}: {VECTOR} holds a value that is not a number") from None
    if len(values) != len(corners):
        raise BudgetError(f"{where}: {VECTOR} has {len(values)} values for {len(corners)} corners")
    if corner not in corners:
        raise BudgetError(f"{where}: no kept point for corner {corner}, only {' '.join(corners)}")
    return values[corners.index(corner)]


# --------------------------------------------------------------------------
# deck
# --------------------------------------------------------------------------
def shifted_model(text, model, where="kit"):
    """A copy of the kit subcircuit of a model whose delvto adds the instance parameter mm_shift.

    The kit draws local mismatch into delvto alone, so a shift there is the
    very variable that the mc testbench draws. A source in series with the
    gate is not: on pfet_01v8_lvt it moves f by a quarter less.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", model.lower()]]
    if len(starts) != 1:
        raise BudgetError(f"{where}: {len(starts)} subcircuits {model}, expected one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if line_word(lines[index]) == ".ends"]
    if not ends:
        raise BudgetError(f"{where}: the subcircuit {model} has no .ends line")
    body = lines[start:ends[0] + 1]

    words = body[0].split()
    words[1] = model + SHIFTED
    body[0] = " ".join(words + ["mm_shift=0"])
    body[-1] = f".ends {model + SHIFTED}"
    changed = 0
    for index, line in enumerate(body):
        if line.lstrip().startswith("*"):
            continue
        line, count = DELVTO.subn(lambda match: f"{match.group(1)}({match.group(2)})+mm_shift}}", line)
        body[index] = line
        changed += count
    if changed != 1:
        raise BudgetError(f"{where}: {model} sets delvto {changed} times, expected once")
    return "\n".join(body)


def shifted_netlist(text, groups):
    """The netlist with every grouped device on the copy of its model, shifted by mm_SLUG."""
    slugs = {device.name: group.slug for group in groups for device in group.devices}
    lines = joined_lines(text)
    start, end = top_span(lines)

    for index in range(start + 1, end):
        fields = lines[index].split()
        if fields and fields[0] in slugs:
            model = [position for position, field in enumerate(fields) if "=" not in field][-1]
            fields[model] += f"{SHIFTED} mm_shift={{mm_{slugs.pop(fields[0])}}}"
            lines[index] = " ".join(fields)
    if slugs:
        raise BudgetError(f"netlist has no device {sorted(slugs)[0]} in {TOP}")
    return "\n".join(lines) + "\n"


def ports(text):
    lines = joined_lines(text)
    start, _ = top_span(lines)
    return [field.upper() for field in lines[start].split()[2:] if "=" not in field]


def runs(groups):
    """(run name, slug, shift sign) of the nominal run and both shifts of every group."""
    order = [(NOMINAL, None, 0)]
    for group in groups:
        order += [(f"mm_{group.slug}_up", group.slug, 1), (f"mm_{group.slug}_down", group.slug, -1)]
    return order


def block_lines(netlist, vctrl, vdd, error=BudgetError):
    """The block under its supply, VCTRL and load, OSC held low for the operating point, and the start of
    a control block of one thread."""
    nets = {"VDD": "vdd", "VSS": "0", "VSUB": "0", "VCTRL": "vctrl", "OUT": "out"}
    terminals = ports(netlist)
    if sorted(terminals) != sorted(nets):
        raise error(f"{TOP} has the ports {' '.join(terminals)}, expected {' '.join(nets)}")
    return [f"vdd     vdd     0   {vdd:g}",
            f"vctrl   vctrl   0   {vctrl:g}",
            f"xdut    {' '.join(nets[port] for port in terminals)}   {TOP}",
            f"cload   out     0   {LOAD * 1e15:g}f",
            "",
            ".ic v(xdut.osc)=0",
            "",
            ".control",
            "set num_threads=1",
            "set wr_vecnames"]


def deck(header, netlist, groups, vctrl, vdd, shift, point_text, corner):
    lines = [f"* budget.sp  {TOP} threshold shifts by group at {corner}",
             f".include {header}",
             f".include {COPIES}",
             f".include {TOP}.spice",
             *(f".param mm_{group.slug} = 0" for group in groups),
             "",
             *block_lines(netlist, vctrl, vdd)]
    for name, slug, sign in runs(groups):
        lines += ["", f"* {name}",
                  "alterparam mc_mm_switch = 0"]
        if slug:
            lines.append(f"alterparam mm_{slug} = {sign * shift:.6g}")
        lines += ["reset",
                  f"alter vctrl dc = {vctrl:.9g}",
                  f"let point_expected = {EXPECTED:g}",
                  "let point_short    = 1",
                  f"set point_name = {name}",
                  point_text.rstrip(),
                  f"wrdata {name}.txt v(out) v(vctrl) v(vdd)",
                  "destroy all"]
        if slug:
            lines.append(f"alterparam mm_{slug} = 0")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# budget
# --------------------------------------------------------------------------
def sensitivities(groups, frequencies, shift):
    """d ln f / dVt in 1/V of every group, by central difference."""
    if not frequencies.get(NOMINAL, 0) > 0:
        raise BudgetError("the ring does not run at the kept point without shifts")
    for group in groups:
        up, down = frequencies[f"mm_{group.slug}_up"], frequencies[f"mm_{group.slug}_down"]
        if not (up > 0 and down > 0):
            raise BudgetError(f"the ring stops when {group.name} is shifted by {shift * 1e3:g} mV")
        group.sensitivity = (math.log(up) - math.log(down)) / (2 * shift)


def total(groups):
    return math.sqrt(sum(group.contribution ** 2 for group in groups))


def shares(groups):
    whole = total(groups) ** 2
    if not whole > 0:
        raise BudgetError("the budget is zero")
    return {group.slug: group.contribution ** 2 / whole for group in groups}


def write_table(path, groups):
    share = shares(groups)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for group in groups:
            device = group.devices[0]
            writer.writerow([group.slug, group.name, group.pattern, group.gate, " ".join(group.nets),
                             short_model(device.model), f"{device.w:g}",
                             f"{device.l:g}", f"{device.mult:g}", group.count,
                             " ".join(member.name for member in group.devices),
                             f"{group.sensitivity:.6g}", f"{group.sigma * 1e3:.6g}",
                             f"{group.contribution * 100:.6g}", f"{share[group.slug] * 100:.6g}"])


def header_factor(path):
    """mismatch_factor of the header, 1 where it sets none."""
    found = re.findall(r"^\s*\.param\s+mismatch_factor\s*=\s*(\S+)", Path(path).read_text(errors="replace"),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) > 1:
        raise BudgetError(f"{path}: mismatch_factor is set {len(found)} times")
    try:
        return float(found[0]) if found else 1.0
    except ValueError:
        raise BudgetError(f"{path}: mismatch_factor = {found[0]!r} is not a number") from None


def setting(given, variable):
    value = given if given is not None else os.environ.get(variable)
    if value is None or value == "":
        raise UsageError(f"{variable} is not set and no option gives it")
    return value


def bench_inputs(arguments, error=BudgetError):
    """Run folder, netlist, header, corner and VDD of a command bench, from its options or signoff's
    variables, with the netlist, header, deck and point files and the folder there."""
    folder = Path(setting(arguments.dir, "SIGNOFF_DIR"))
    netlist = Path(setting(arguments.netlist, "SIGNOFF_NETLIST"))
    header = Path(setting(arguments.header, "SIGNOFF_HEADER"))
    corner = setting(arguments.corner, "SIGNOFF_CORNER")
    try:
        vdd = float(setting(arguments.vdd, "SIGNOFF_VDD"))
    except ValueError:
        raise UsageError("SIGNOFF_VDD is not a number") from None
    for path in (netlist, header, Path(arguments.deck), Path(POINT)):
        if not path.is_file():
            raise error(f"{path}: no such file")
    if not folder.is_dir():
        raise error(f"{folder}: no such folder")
    return folder, netlist, header, corner, vdd


def run(arguments):
    if not 0 < arguments.shift <= 50:
        raise UsageError(f"--shift is {arguments.shift:g} mV, not above 0 and up to 50")
    shift = arguments.shift / 1e3
    folder, netlist, header, corner, vdd = bench_inputs(arguments)

    try:
        corners = deck_corners(limits_of(arguments.config))
    except PointsError as error:
        raise BudgetError(str(error)) from None
    vctrl = kept_point(Path(arguments.deck).read_text(), corners, corner, arguments.deck)
    text = netlist.read_text(errors="replace")
    groups = groups_of(parse_devices(text, netlist))
    texts = kit_texts(kit_folder(arguments.kit_models, header))
    group_sigmas(groups, texts, header_factor(header))

    work = folder / FOLDER
    work.mkdir(exist_ok=True)
    for stale in [*work.glob("mm_*.txt"), work / TABLE]:
        stale.unlink(missing_ok=True)
    models = sorted({group.model for group in groups})
    (work / COPIES).write_text("\n\n".join(shifted_model(texts[MODELS], model, MODELS) for model in models) + "\n")
    (work / f"{TOP}.spice").write_text(shifted_netlist(text, groups))
    (work / "budget.sp").write_text(deck(header.resolve(), text, groups, vctrl, vdd, shift, Path(POINT).read_text(),
                                         corner))
    try:
        ngspice.run(work, "budget.sp", "run.log")
        log = RunLog(work)
        frequencies = {name: operating_point(work / f"{name}.txt", log.window(name))[0].f
                       for name, _, _ in runs(groups)}
    except ngspice.NgspiceError as error:
        raise BudgetError(str(error)) from None

    sensitivities(groups, frequencies, shift)
    write_table(work / TABLE, groups)
    share = shares(groups)
    figures = [("vctrl_v", vctrl), ("f_nominal_mhz", frequencies[NOMINAL] / 1e6), ("shift_mv", arguments.shift),
               ("groups", len(groups))]
    for group in groups:
        figures += [(f"{group.slug}_sensitivity_per_v", group.sensitivity),
                    (f"{group.slug}_sigma_vt_mv", group.sigma * 1e3),
                    (f"{group.slug}_contribution_pct", group.contribution * 100),
                    (f"{group.slug}_share_pct", share[group.slug] * 100)]
    figures.append(("sigma_mean", total(groups)))
    print_figures(figures, BudgetError)


def print_figures(figures, error):
    """Print name = value for every figure, once all are finite, or raise error for the first that is not."""
    for name, value in figures:
        if not math.isfinite(value):
            raise error(f"{name} is {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    try:
        run(parser().parse_args(argv))
    except UsageError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2
    except (BudgetError, BenchError, MeasureError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
