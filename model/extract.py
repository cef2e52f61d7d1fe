#!/usr/bin/env python3
"""Fit the real-number model's parameters from block simulations at one corner and compare
the model with the transistors on the 4% and 1.5% vectors."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from make_stimuli import read_vectors  # noqa: E402

IB_UA = 20.0
FEATURES = 4
ROWS = 4
LAW_CENTRE_V = 0.36
LAW_POWERS = 4

# coarse grid a little past the divided range of 0.24 to 0.48 V
LAW_LOW_V = 0.23
LAW_HIGH_V = 0.49
LAW_STEP_V = 0.02

ROW_STEP_UA = 1.0
ROW_TOP_UA = 12.0
SUPPLY_STEP_V = 0.01
PIN_LOW_V = 0.6
PIN_HIGH_V = 1.2
PIN_STEP_V = 0.05
DIVIDED_T_V = 0.36

WINNER_UA = 16.0
GAP_UA = 0.04 * IB_UA
LOSER_UA = 12.0
WTA_SPAN_UA = 1.0
WTA_STEP_UA = 0.025
COMPARATOR_TOP_UA = 8.0
COMPARATOR_STEP_UA = 0.05
RELEASE_NS = 30.0
DELAY_STOP_NS = 150.0
# wake as the sequencer drives it: sleep falls with en and boost rises with it for 36 cycles
SLEEP_FALL_NS = 20.0
BOOST_DELAY_NS = 0.0
BOOST_NS = 720.0
WAKE_STOP_NS = 2000.0
WAKE_BAND = 0.005

VECTOR_SETS = {"4pct": ROOT / "tests" / "cases" / "vectors_4pct.csv",
               "1p5pct": ROOT / "tests" / "cases" / "vectors_1p5pct.csv"}
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

PARAMETER_NAMES = [
    "k_divider_x", "k_divider_t",
    "law_centre_v", "law_a0", "law_a1", "law_a2", "law_a3",
    "law_b0", "law_b1", "law_b2", "law_b3", "law_acc",
    "row_intercept_ua", "row_gain", "row_supply_ua_per_v", "vdd_fit",
    "wta_tail_ua", "wta_width_ua", "comparator_trip_ua", "comparator_offset_ua_nominal",
    "decision_delay_ns", "standby_ua", "wake_ns",
]


class ExtractError(Exception):
    pass


# sweep files

def read_sweep(path, columns, rows=None):
    """A wrdata file with its vector names on the first line, as a dict of columns."""
    path = Path(path)
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractError(f"{path}: {error}")
    if len(names) != data.shape[1] or data.shape[0] == 0:
        raise ExtractError(f"{path}: {len(names)} names for {data.shape[1]} columns "
                           f"and {data.shape[0]} rows")
    if rows is not None and data.shape[0] != rows:
        raise ExtractError(f"{path}: {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: a value is not finite")
    table = {}
    for column in columns:
        matches = [index for index, name in enumerate(names) if name == column]
        if not matches:
            raise ExtractError(f"{path}: no column {column} in {' '.join(names)}")
        table[column] = data[:, matches[0]]
    return table


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


# fits

def law_basis(x_div, t_div, centre=LAW_CENTRE_V):
    d2 = (np.asarray(x_div) - np.asarray(t_div)) ** 2
    c = (np.asarray(x_div) + np.asarray(t_div)) / 2 - centre
    columns = [d2 ** k for k in range(LAW_POWERS)] + [c * d2 ** k for k in range(LAW_POWERS)] + [c * c]
    return np.column_stack(columns)


def law_names():
    return ([f"law_a{k}" for k in range(LAW_POWERS)] + [f"law_b{k}" for k in range(LAW_POWERS)]
            + ["law_acc"])


def fit_law(x_div, t_div, current_ua, centre=LAW_CENTRE_V):
    """Least squares of the even law; returns the coefficients by name and the worst error in uA."""
    basis = law_basis(x_div, t_div, centre)
    if basis.shape[0] < 2 * basis.shape[1]:
        raise ExtractError(f"law fit: {basis.shape[0]} points for {basis.shape[1]} coefficients")
    solution, _, rank, _ = np.linalg.lstsq(basis, current_ua, rcond=None)
    if rank < basis.shape[1] or not np.all(np.isfinite(solution)):
        raise ExtractError("law fit: the grid does not fix every coefficient")
    error = np.abs(basis @ solution - current_ua).max()
    return dict(zip(law_names(), solution)), float(error)


def law_current(coefficients, x_div, t_div, centre=LAW_CENTRE_V):
    vector = np.array([coefficients[name] for name in law_names()])
    return law_basis(x_div, t_div, centre) @ vector


def fit_line(x, y):
    """y = intercept + slope x; returns intercept, slope and the worst residual."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 3 or np.ptp(x) == 0:
        raise ExtractError("line fit: too few distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(intercept), float(slope), float(np.abs(intercept + slope * x - y).max())


def fit_ratio(x, y):
    """y = k x through the origin; returns k and the worst residual."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 2 or not np.any(x):
        raise ExtractError("ratio fit: no points")
    ratio = float(np.dot(x, y) / np.dot(x, x))
    return ratio, float(np.abs(ratio * x - y).max())


def softmax(rows_ua, width_ua):
    scaled = np.asarray(rows_ua, float) / width_ua
    scaled -= scaled.max(axis=-1, keepdims=True)
    weight = np.exp(scaled)
    return weight / weight.sum(axis=-1, keepdims=True)


def fit_softmax(rows_ua, outputs_ua):
    """Tail and width of o_k = tail exp(I_k / width) / sum_j exp(I_j / width), width by a
    log search and the tail by least squares at each width."""
    rows_ua = np.asarray(rows_ua, float)
    outputs_ua = np.asarray(outputs_ua, float)
    if rows_ua.shape != outputs_ua.shape or rows_ua.ndim != 2 or rows_ua.shape[0] < 3:
        raise ExtractError("soft-max fit: rows and outputs do not match")

    def solve(width):
        share = softmax(rows_ua, width)
        tail = float(np.sum(share * outputs_ua) / np.sum(share * share))
        residual = tail * share - outputs_ua
        return float(np.sqrt(np.mean(residual ** 2))), tail, float(np.abs(residual).max())

    widths = np.geomspace(0.005, 20.0, 400)
    costs = [solve(width)[0] for width in widths]
    best = int(np.argmin(costs))
    if best in (0, len(widths) - 1):
        raise ExtractError(f"soft-max fit: width at the end of the search ({widths[best]:.3g} uA)")
    low, high = widths[best - 1], widths[best + 1]
    for _ in range(60):
        first = low + 0.382 * (high - low)
        second = low + 0.618 * (high - low)
        if solve(first)[0] < solve(second)[0]:
            high = second
        else:
            low = first
    width = (low + high) / 2
    _, tail, worst = solve(width)
    return tail, float(width), worst


def crossing(x, y, level, rising=True, after=None):
    """First x at which y crosses level in the given direction, linearly interpolated."""
    x = np.asarray(x, float)
    y = np.asarray(y, float) - level
    for index in range(len(x) - 1):
        if after is not None and x[index + 1] <= after:
            continue
        low, high = y[index], y[index + 1]
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            return float(x[index] + (x[index + 1] - x[index]) * low / (low - high))
    raise ExtractError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")


# decisions and figures

def single_high(levels, threshold):
    """Index of the one level above threshold, or None when zero or several are."""
    high = [index for index, level in enumerate(levels) if level > threshold]
    return high[0] if len(high) == 1 else None


def worst_difference(first, second):
    """Largest absolute difference of two equal-shaped tables and its position."""
    first = np.asarray(first, float)
    second = np.asarray(second, float)
    if first.shape != second.shape or first.size == 0:
        raise ExtractError(f"tables of shape {first.shape} and {second.shape} cannot be compared")
    difference = np.abs(first - second)
    position = np.unravel_index(int(np.argmax(difference)), difference.shape)
    return float(difference[position]), tuple(int(index) for index in position)


def model_decision(result):
    return result["index"] if result["valid"] and not result["no_winner"] else None


def count_mismatches(model_results, transistor_winners):
    if len(model_results) != len(transistor_winners):
        raise ExtractError("model and transistors ran different numbers of vectors")
    return sum(model_decision(result) != winner
               for result, winner in zip(model_results, transistor_winners))


def count_correct(model_results, vectors):
    if len(model_results) != len(vectors):
        raise ExtractError("the model ran a different number of vectors")
    return sum(model_decision(result) == vector["winner"]
               for result, vector in zip(model_results, vectors))


# parameter table

def write_params(path, title, values):
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ExtractError(f"params: no value for {', '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# {title}\n")
        for name in PARAMETER_NAMES:
            handle.write(f"{name} {values[name]:.9g}\n")


def read_params(path):
    """The table as the model reads it: every name known, present once, with a number."""
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ExtractError(f"{path}: {error}")
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in PARAMETER_NAMES or fields[0] in values:
            raise ExtractError(f"{path} line {number}: {line!r}")
        try:
            values[fields[0]] = float(fields[1])
        except ValueError:
            raise ExtractError(f"{path} line {number}: {line!r}")
        if not np.isfinite(values[fields[0]]):
            raise ExtractError(f"{path} line {number}: {line!r}")
    missing = [name for name in PARAMETER_NAMES if name not in values]
    if missing:
        raise ExtractError(f"{path}: no {', '.join(missing)}")
    return values


# decks

class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise ExtractError(f"signoff environment incomplete: {error}")


def deck(corner, title, body, control, standard_cells=False):
    lines = [title, f".include {corner.header}", f".include {corner.netlist}"]
    if standard_cells:
        lines.append(f".include {STANDARD_CELLS}")
    lines += ["", "vsupply vdd 0 {vdd}", "", "* reference",
              "iiref vdd iref 20u", "riref vdd iref 10meg", ""]
    lines += body + ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += control + ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def wta_load(rows="out", inputs="win"):
    """Winner-take-all and comparators behind a 0 V meter on every row output and o_k."""
    lines = ["* winner-take-all and comparators as the row load"]
    for row in range(ROWS):
        lines.append(f"vrow{row} {rows}{row} {inputs}{row} 0")
    lines.append(f"xwta {' '.join(f'{inputs}{row}' for row in range(ROWS))} reset vc vc "
                 f"o0 o1 o2 o3 vbn 0 vdd 0 wta")
    for row in range(ROWS):
        lines.append(f"vo{row} o{row} cin{row} 0")
        lines.append(f"xcmp{row} cin{row} decision{row} vbn 0 vdd 0 comparator")
    return lines


def grounded_reset():
    return ["vreset resetsource 0 0", "rreset resetsource reset 1k", "creset reset 0 1p"]


def law_levels():
    count = int(round((LAW_HIGH_V - LAW_LOW_V) / LAW_STEP_V)) + 1
    return np.round(LAW_LOW_V + LAW_STEP_V * np.arange(count), 6)


def law_deck(corner):
    levels = law_levels()
    body = [
        "* the core holds the row buses and biases the cell",
        "xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core",
    ] + grounded_reset() + wta_load() + [
        "* cell under test on row 0",
        f"vx x 0 {levels[0]}",
        f"vt t 0 {levels[0]}",
        "vmeter cell row0 0",
        "xcell x t cell vbp vbpc vdd 0 dcell",
    ]
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vt dc = {level}",
                    f"dc vx {levels[0]} {levels[-1]} {LAW_STEP_V}",
                    "let current = i(vmeter)*1e6",
                    f"wrdata law_{index}.txt current"]
    return deck(corner, f"model law sweep at {corner.name}", body, control), levels


def divider_deck(corner):
    body = [
        "xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core",
    ] + grounded_reset() + wta_load() + [
        "* one pin source through 1 kOhm and 1 pF to an x divider and a t divider",
        "* The ratio is taken from the source, so it counts the 1 kOhm and the model's pins are bench sources.",
        f"vpin pin 0 {PIN_LOW_V}",
        "rxpin pin xpin 1k",
        "cxpin xpin 0 1p",
        "rtpin pin tpin 1k",
        "ctpin tpin 0 1p",
        "xdivx xpin xd vdd 0 divider fanout=4",
        "xdivt tpin td vdd 0 divider fanout=1",
        f"vother other 0 {DIVIDED_T_V}",
        "* the x divider's column of four cells and the t divider's one cell",
        "xcellx0 xd other row0 vbp vbpc vdd 0 dcell",
        "xcellx1 xd other row1 vbp vbpc vdd 0 dcell",
        "xcellx2 xd other row2 vbp vbpc vdd 0 dcell",
        "xcellx3 xd other row3 vbp vbpc vdd 0 dcell",
        "xcellt other td row0 vbp vbpc vdd 0 dcell",
    ]
    control = [f"dc vpin {PIN_LOW_V} {PIN_HIGH_V} {PIN_STEP_V}",
               "let pin_v = v(pin)", "let x_v = v(xd)", "let t_v = v(td)",
               "wrdata divider.txt pin_v x_v t_v"]
    return deck(corner, f"model divider sweep at {corner.name}", body, control)


def row_deck(corner):
    body = [
        "xcore iref in0 in1 in2 in3 in0 in1 in2 in3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core",
        "",
        "* row 0 with its four cells on at x = t and a bench current on top",
        "* Cells with their tails off would drain the bus through the pair at ff and 105 C, so they stay on",
        "* and their current is metered as part of the input.",
        f"vxg xg 0 {DIVIDED_T_V}",
        "vcells cells in0 0",
        "xcellg0 xg xg cells vbp vbpc vdd 0 dcell",
        "xcellg1 xg xg cells vbp vbpc vdd 0 dcell",
        "xcellg2 xg xg cells vbp vbpc vdd 0 dcell",
        "xcellg3 xg xg cells vbp vbpc vdd 0 dcell",
        "iin vdd feed 0",
        "rin vdd feed 10meg",
        "vfeed feed in0 0",
    ] + grounded_reset() + wta_load()
    control = [f"dc iin 0 {ROW_TOP_UA}u {ROW_STEP_UA}u",
               "let input_ua = (i(vfeed) + i(vcells))*1e6", "let output_ua = -i(vrow0)*1e6",
               "wrdata row.txt input_ua output_ua",
               f"dc vsupply {corner.vdd - SUPPLY_STEP_V} {corner.vdd + SUPPLY_STEP_V} {SUPPLY_STEP_V}",
               "let supply_v = v(vdd)", "let output_ua = -i(vrow0)*1e6",
               "wrdata supply.txt supply_v output_ua"]
    return deck(corner, f"model row sweeps at {corner.name}", body, control)


def row_feeds(currents):
    """Bench currents into the row buses of a core with no cells. The core holds each bus, so the
    sources need no resistor beside them, which would add its own current."""
    lines = ["xcore iref in0 in1 in2 in3 in0 in1 in2 in3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core"]
    for row, current in enumerate(currents):
        lines.append(f"iin{row} vdd in{row} {current:.6g}u")
    return lines


def wta_deck(corner, intercept_ua, gain):
    # the bus current that gives a row output, from the row fit
    feed = [(intercept_ua - level) / gain for level in (WINNER_UA, WINNER_UA, LOSER_UA, LOSER_UA)]
    body = row_feeds(feed) + grounded_reset() + wta_load() + [
        "",
        "* comparator trip, biased from the core's vbn",
        "vprobe cmpin cmpmeter 0",
        "itrip cmpmeter 0 0",
        "xcmptrip cmpin tripout vbn 0 vdd 0 comparator",
    ]
    top = feed[0] + WTA_SPAN_UA / gain
    bottom = feed[0] - WTA_SPAN_UA / gain
    control = [f"dc iin0 {bottom:.6g}u {top:.6g}u {WTA_STEP_UA / gain:.6g}u"]
    control += [f"let row{row} = -i(vrow{row})*1e6" for row in range(ROWS)]
    control += [f"let o{row}_ua = -i(vo{row})*1e6" for row in range(ROWS)]
    control += ["wrdata wta.txt row0 row1 row2 row3 o0_ua o1_ua o2_ua o3_ua",
                f"dc itrip 0 {COMPARATOR_TOP_UA}u {COMPARATOR_STEP_UA}u",
                "let input_ua = i(vprobe)*1e6", "let out_v = v(tripout)",
                "wrdata comparator.txt input_ua out_v"]
    return deck(corner, f"model winner-take-all and comparator sweeps at {corner.name}", body, control)


def delay_deck(corner, intercept_ua, gain):
    feed = [(intercept_ua - level) / gain
            for level in (WINNER_UA, WINNER_UA - GAP_UA, LOSER_UA, LOSER_UA)]
    body = row_feeds(feed) + [
        "* reset from a logic source with 1 ns edges through the top level's buffer",
        f"vreset resetsource 0 pwl(0 {{vdd}} {RELEASE_NS}n {{vdd}} {RELEASE_NS + 1}n 0)",
        "rreset resetsource resetpin 1k",
        "xbufreset resetpin 0 0 vdd vdd reset sky130_fd_sc_hd__buf_4",
        "cwire_reset reset 0 20f",
    ] + wta_load() + [
        f"xbufwin{row} decision{row} 0 0 vdd vdd win{row}_out sky130_fd_sc_hd__buf_1" for row in range(ROWS)
    ]
    control = ["save v(resetsource) v(reset) v(win0_out) v(win1_out) v(win2_out) v(win3_out)",
               f"tran 0.05n {DELAY_STOP_NS}n 0 0.1n",
               "let reset_v = v(resetsource)"]
    control += [f"let win{row}_v = v(win{row}_out)" for row in range(ROWS)]
    control += ["wrdata delay.txt reset_v win0_v win1_v win2_v win3_v"]
    return deck(corner, f"model decision delay at {corner.name}", body, control, standard_cells=True)


def wake_deck(corner):
    boost_rise = SLEEP_FALL_NS + BOOST_DELAY_NS
    boost_fall = boost_rise + BOOST_NS
    pins = [f"x{j}" for j in range(FEATURES)] + [f"t{i}{j}" for i in range(ROWS) for j in range(FEATURES)]
    body = [
        f".include {ROOT}/spice/durvek_analog.spice",
        "* the macro on its own supply, so that the reference source is not counted",
        "vanalog vdda 0 {vdd}",
        "xdut vdda 0 iref " + " ".join(pins) + " wta_reset sleep boost win0 win1 win2 win3 durvek_analog",
    ] + [f"v{pin} {pin} 0 0.9" for pin in pins] + [
        "vreset wta_reset 0 {vdd}",
        f"vsleep sleep 0 pwl(0 {{vdd}} {SLEEP_FALL_NS}n {{vdd}} {SLEEP_FALL_NS + 0.3}n 0)",
        f"vboost boost 0 pwl(0 0 {boost_rise}n 0 {boost_rise + 0.3}n {{vdd}} "
        f"{boost_fall}n {{vdd}} {boost_fall + 0.3}n 0)",
        "* probes, off-macro copies of the devices each bias line feeds",
        "bvbp probe_vbp 0 v=v(xdut.vbp)",
        "bvbpc probe_vbpc 0 v=v(xdut.vbpc)",
        "bvbn probe_vbn 0 v=v(xdut.vbn)",
        "vtail probe_tail_drain 0 1.1",
        "xtail probe_tail_source probe_vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=6 "
        "ad=7.92 as=7.92 pd=49.32 ps=49.32",
        "xcascode probe_tail_drain probe_vbpc probe_tail_source vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 "
        "ad=3.12 as=3.12 pd=17.56 ps=17.56",
        "vsink probe_sink_drain 0 0.35",
        "xsink probe_sink_drain probe_vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.65 l=11 ad=1.93 as=1.93 pd=13.88 ps=13.88",
    ]
    control = ["save i(vanalog) i(vtail) i(vsink)",
               f"tran 0.5n {WAKE_STOP_NS}n 0 2n",
               "let supply_ua = -1e6 * i(vanalog)",
               "let tail_ua = 1e6 * i(vtail)",
               "let sink_ua = -1e6 * i(vsink)",
               "wrdata wake.txt supply_ua tail_ua sink_ua"]
    return deck(corner, f"model standby and wake at {corner.name}", body, control)


def vector_deck(corner, vectors):
    body = []
    for j in range(FEATURES):
        body += [f"vx{j} xs{j} 0 0.9", f"rx{j} xs{j} x{j} 1k", f"cx{j} x{j} 0 1p",
                 f"xdivx{j} x{j} xd{j} vdd 0 divider fanout=4"]
    for i in range(ROWS):
        for j in range(FEATURES):
            body += [f"vt{i}{j} ts{i}{j} 0 0.9", f"rt{i}{j} ts{i}{j} t{i}{j} 1k", f"ct{i}{j} t{i}{j} 0 1p",
                     f"xdivt{i}{j} t{i}{j} td{i}{j} vdd 0 divider fanout=1",
                     f"xcell{i}{j} xd{j} td{i}{j} row{i} vbp vbpc vdd 0 dcell"]
    body += ["xcore iref row0 row1 row2 row3 row0 row1 row2 row3 out0 out1 out2 out3 vbn vbp vbpc 0 vdd vdd vdd 0 core"]
    body += grounded_reset() + wta_load()
    control = []
    for number, vector in enumerate(vectors):
        control += [f"alter vx{j} dc = {vector['x'][j]}" for j in range(FEATURES)]
        control += [f"alter vt{i}{j} dc = {vector['t'][i][j]}" for i in range(ROWS) for j in range(FEATURES)]
        control += ["op"]
        control += [f"let row{row} = -i(vrow{row})*1e6" for row in range(ROWS)]
        control += [f"let level{row} = v(decision{row})" for row in range(ROWS)]
        control += [f"echo \"vector_result {number} $&row0 $&row1 $&row2 $&row3 "
                    f"$&level0 $&level1 $&level2 $&level3\""]
    return deck(corner, f"model vectors on transistors at {corner.name}", body, control)


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise ExtractError(f"ngspice failed on {path}, see {name}.log")
    for marker in ("Error", "error:", "Transient op", "transient operating point", "singular matrix"):
        if marker in log:
            raise ExtractError(f"ngspice reported '{marker}' on {path}, see {name}.log")
    return log


def parse_vector_results(log, count):
    results = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["vector_result"]:
            try:
                values = [float(field) for field in fields[2:]]
                number = int(fields[1])
            except ValueError:
                raise ExtractError(f"garbled vector result: {line}")
            if len(values) != 2 * ROWS or not np.all(np.isfinite(values)) or number in results:
                raise ExtractError(f"garbled vector result: {line}")
            results[number] = values
    if sorted(results) != list(range(count)):
        raise ExtractError(f"{len(results)} vector results of {count}")
    return [results[number] for number in range(count)]


# model run

def parse_model_output(text, count):
    results = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["decision"]:
            continue
        try:
            result = {"index": int(fields[3]), "valid": int(fields[5]) == 1,
                      "no_winner": int(fields[7]) == 1,
                      "row_ua": [float(value) for value in fields[9:13]]}
        except (IndexError, ValueError):
            raise ExtractError(f"garbled model output: {line}")
        if fields[2] != "index" or fields[8] != "row_ua" or len(fields) != 13:
            raise ExtractError(f"garbled model output: {line}")
        results.append(result)
    if len(results) != count or f"decisions {count}" not in text:
        raise ExtractError(f"the model gave {len(results)} results of {count}")
    return results


def run_model(folder, params, vectors_by_set, vdd):
    program = folder / "model.vvp"
    sources = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "durvek_model.sv",
               ROOT / "rtl" / "sequencer.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ExtractError(f"iverilog failed: {build.stderr.strip()}")
    outputs = {}
    for name, vectors in vectors_by_set.items():
        stimulus = folder / f"vectors_{name}.txt"
        # pins, then the row and comparator offsets, which are zero here
        stimulus.write_text("".join(" ".join(f"{level:.6f}" for level in
                                             vector["x"] + [value for row in vector["t"] for value in row]
                                             + [0.0] * 2 * ROWS)
                                    + "\n" for vector in vectors))
        run = subprocess.run(["vvp", "-n", str(program), f"+params={params}", f"+decisions={stimulus}",
                              f"+vdd={vdd}"], capture_output=True, text=True)
        (folder / f"model_{name}.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise ExtractError(f"the model failed on the {name} vectors, see model_{name}.log")
        outputs[name] = parse_model_output(run.stdout, len(vectors))
    return outputs


# extraction

def extract(corner):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return extract_with(corner, pool)


def extract_with(corner, pool):
    folder = corner.folder
    values = {"law_centre_v": LAW_CENTRE_V, "vdd_fit": corner.vdd}
    figures = {}

    # the law sweep and the wake depend on no other fit, so they run beside the chain below,
    # each ngspice on one thread
    text, levels = law_deck(corner)
    law_run = pool.submit(run_ngspice, folder, "law", text)
    wake_run = pool.submit(run_ngspice, folder, "wake", wake_deck(corner))

    # dividers
    run_ngspice(folder, "divider", divider_deck(corner))
    sweep = read_sweep(folder / "divider.txt", ["pin_v", "x_v", "t_v"])
    values["k_divider_x"], x_error = fit_ratio(sweep["pin_v"], sweep["x_v"])
    values["k_divider_t"], t_error = fit_ratio(sweep["pin_v"], sweep["t_v"])
    divider_error = max(x_error, t_error)
    write_csv(folder / "divider.csv", ["pin_v", "x_v", "t_v"],
              np.column_stack([sweep["pin_v"], sweep["x_v"], sweep["t_v"]]))

    # row amplifier and supply
    run_ngspice(folder, "row", row_deck(corner))
    points = int(round(ROW_TOP_UA / ROW_STEP_UA)) + 1
    sweep = read_sweep(folder / "row.txt", ["input_ua", "output_ua"], rows=points)
    intercept, slope, row_error = fit_line(sweep["input_ua"], sweep["output_ua"])
    values["row_intercept_ua"] = intercept
    values["row_gain"] = -slope
    figures["row_fit_error_ua"] = row_error
    write_csv(folder / "row.csv", ["input_ua", "output_ua"],
              np.column_stack([sweep["input_ua"], sweep["output_ua"]]))
    supply = read_sweep(folder / "supply.txt", ["supply_v", "output_ua"], rows=3)
    _, values["row_supply_ua_per_v"], _ = fit_line(supply["supply_v"], supply["output_ua"])
    write_csv(folder / "supply.csv", ["supply_v", "output_ua"],
              np.column_stack([supply["supply_v"], supply["output_ua"]]))
    if not 0.8 < values["row_gain"] < 1.2:
        raise ExtractError(f"row gain {values['row_gain']:.4f} is not a row amplifier's")

    # winner-take-all and comparator
    run_ngspice(folder, "wta", wta_deck(corner, intercept, values["row_gain"]))
    columns = [f"row{row}" for row in range(ROWS)] + [f"o{row}_ua" for row in range(ROWS)]
    sweep = read_sweep(folder / "wta.txt", columns)
    rows_ua = np.column_stack([sweep[f"row{row}"] for row in range(ROWS)])
    outputs_ua = np.column_stack([sweep[f"o{row}_ua"] for row in range(ROWS)])
    values["wta_tail_ua"], values["wta_width_ua"], wta_error = fit_softmax(rows_ua, outputs_ua)
    figures["wta_fit_error_ua"] = wta_error
    write_csv(folder / "wta.csv", columns, np.column_stack([rows_ua, outputs_ua]))
    sweep = read_sweep(folder / "comparator.txt", ["input_ua", "out_v"])
    values["comparator_trip_ua"] = crossing(sweep["input_ua"], sweep["out_v"], corner.vdd / 2)
    values["comparator_offset_ua_nominal"] = values["comparator_trip_ua"] - values["wta_tail_ua"] / 2
    write_csv(folder / "comparator.csv", ["input_ua", "out_v"],
              np.column_stack([sweep["input_ua"], sweep["out_v"]]))

    # decision delay
    run_ngspice(folder, "delay", delay_deck(corner, intercept, values["row_gain"]))
    sweep = read_sweep(folder / "delay.txt", ["time", "reset_v"] + [f"win{row}_v" for row in range(ROWS)])
    middle = corner.vdd / 2
    release = crossing(sweep["time"], sweep["reset_v"], middle, rising=False)
    settled = crossing(sweep["time"], sweep["win0_v"], middle, rising=True, after=release)
    before = sweep["time"] < release
    if not np.any(before) or np.any(np.column_stack([sweep[f"win{row}_v"][before] for row in range(ROWS)])[-1]
                                    > middle):
        raise ExtractError("decision delay: a comparator is high before the reset is released")
    last = {row: sweep[f"win{row}_v"][-1] for row in range(ROWS)}
    if single_high(list(last.values()), middle) != 0:
        raise ExtractError(f"decision delay: the winner-take-all did not settle on row 0 ({last})")
    values["decision_delay_ns"] = 1e9 * (settled - release)
    step = max(1, len(sweep["time"]) // 400)
    write_csv(folder / "delay.csv", ["time_ns", "reset_v"] + [f"win{row}_v" for row in range(ROWS)],
              np.column_stack([1e9 * sweep["time"], sweep["reset_v"]]
                              + [sweep[f"win{row}_v"] for row in range(ROWS)])[::step])

    # distance law
    law_run.result()
    points = []
    for index, t_level in enumerate(levels):
        sweep = read_sweep(folder / f"law_{index}.txt", ["v-sweep", "current"], rows=len(levels))
        if not np.allclose(sweep["v-sweep"], levels, atol=1e-6):
            raise ExtractError(f"law_{index}.txt: x does not follow the grid")
        points += [(x_level, t_level, current) for x_level, current in zip(levels, sweep["current"])]
    points = np.array(points)
    coefficients, law_error = fit_law(points[:, 0], points[:, 1], points[:, 2])
    values.update(coefficients)
    figures["law_fit_error_ua"] = law_error
    write_csv(folder / "law.csv", ["x_v", "t_v", "current_ua", "fit_ua"],
              np.column_stack([points, law_current(coefficients, points[:, 0], points[:, 1])]))

    # standby current from the operating point with sleep high, wake from there
    wake_run.result()
    sweep = read_sweep(folder / "wake.txt", ["time", "supply_ua", "tail_ua", "sink_ua"])
    values["standby_ua"] = sweep["supply_ua"][0]
    # the run's last step can land off the waveform, so the settled value is the mean of the
    # last 200 ns before a 10 ns guard
    kept = sweep["time"] < 1e-9 * (WAKE_STOP_NS - 10.0)
    sweep = {name: column[kept] for name, column in sweep.items()}
    late = sweep["time"] > 1e-9 * (WAKE_STOP_NS - 210.0)
    last_out = SLEEP_FALL_NS * 1e-9
    for name in ("tail_ua", "sink_ua"):
        final = np.mean(sweep[name][late])
        if final <= 0:
            raise ExtractError(f"wake: no {name} at the end of the run")
        # a probe still moving at the end gives the run's length, a bound and no settled time.
        # The trapezoidal steps ring from one point to the next by up to 0.11% at ss_cold, so
        # movement is the change between the means of the two halves of the last 200 ns
        window = sweep["time"][late]
        halves = window < 0.5 * (window[0] + window[-1])
        early_mean = np.mean(sweep[name][late][halves])
        late_mean = np.mean(sweep[name][late][~halves])
        if abs(early_mean / late_mean - 1) > WAKE_BAND / 5:
            print(f"wake: {name} still moves at the end of the run, wake_ns is the run's length")
            last_out = sweep["time"][-1]
            continue
        outside = np.abs(sweep[name] / final - 1) > WAKE_BAND
        if np.any(outside):
            last_out = max(last_out, sweep["time"][np.nonzero(outside)[0][-1]])
    values["wake_ns"] = 1e9 * last_out - SLEEP_FALL_NS
    step = max(1, len(sweep["time"]) // 400)
    write_csv(folder / "wake.csv", ["time_ns", "supply_ua", "tail_ua", "sink_ua"],
              np.column_stack([1e9 * sweep["time"], sweep["supply_ua"], sweep["tail_ua"],
                               sweep["sink_ua"]])[::step])

    print(f"divider ratio, worst residual {1e6 * divider_error:.3g} uV")

    params = folder / "params.txt"
    write_params(params, f"generated by model/extract.py at {corner.name} "
                         f"({corner.vdd:g} V, {corner.temp:g} C)", values)
    read_params(params)
    return params, values, figures


def compare(corner, params):
    vectors = {name: read_vectors(path) for name, path in VECTOR_SETS.items()}
    for name, chosen in vectors.items():
        if len(chosen) != 8:
            raise ExtractError(f"{VECTOR_SETS[name]}: {len(chosen)} vectors, expected 8")

    log = run_ngspice(corner.folder, "vectors", vector_deck(corner, vectors["4pct"]))
    transistors = parse_vector_results(log, len(vectors["4pct"]))
    transistor_rows = [result[:ROWS] for result in transistors]
    transistor_winners = [single_high(result[ROWS:], corner.vdd / 2) for result in transistors]

    model = run_model(corner.folder, params, vectors, corner.vdd)
    model_rows = [result["row_ua"] for result in model["4pct"]]
    worst, position = worst_difference(model_rows, transistor_rows)
    write_csv(corner.folder / "vectors.csv",
              ["vector"] + [f"transistor_row{row}_ua" for row in range(ROWS)]
              + [f"model_row{row}_ua" for row in range(ROWS)],
              [[number] + list(transistor_rows[number]) + list(model_rows[number])
               for number in range(len(model_rows))])
    return {
        "row_error_pct_ib": 100 * worst / IB_UA,
        "winner_mismatches": count_mismatches(model["4pct"], transistor_winners),
        "correct_1p5pct": count_correct(model["1p5pct"], vectors["1p5pct"]),
        "transistor_correct_4pct": sum(winner == vector["winner"]
                                       for winner, vector in zip(transistor_winners, vectors["4pct"])),
    }, position


def main():
    try:
        corner = Corner()
        params, values, figures = extract(corner)
        results, position = compare(corner, params)
    except ExtractError as error:
        sys.exit(f"model: {error}")

    for name in PARAMETER_NAMES:
        print(f"param {name} {values[name]:.6g}")
    print(f"worst row error on vector {position[0]}, row {position[1]}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"transistor_correct_4pct = {results['transistor_correct_4pct']}")
    print(f"row_error_pct_ib = {results['row_error_pct_ib']:.4f}")
    print(f"winner_mismatches = {results['winner_mismatches']}")
    print(f"correct_1p5pct = {results['correct_1p5pct']}")


if __name__ == "__main__":
    main()
