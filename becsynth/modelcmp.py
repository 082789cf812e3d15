"""Verilog-A model against the extracted transistors"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from becsynth import measure, modelfit, tester

ROOT = Path(__file__).resolve().parent.parent
VDRAIN = 0.8
LIMIT = 8.0
TRAN = "tran 2p 90n 79n"

# pa_en edge: the board's enable rises at ENABLE_NS and the run keeps pa_tran's window
ENABLE_NS = 10
EDGE_TRAN = "tran 10p 90n 79n"
PARAMETERS_FILE = "parameters.json"
NGSPICE_FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|timestep too small", re.I | re.M)
CV_VOLTS = [0, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.3, 1.6, 2.0, 2.5, 3.0]

CIRCUIT_VECTORS = ["rf_out", "gate", "pgnd", "det_p", "det_n", "vss", "idd"]

# vectors of the model run: a name each and its ngspice expression
MODEL_VECTORS = [("rf_out", "v(rf_out)"), ("gate", "v(xpa.gate)"), ("pgnd", "v(pgnd)")]


class CompareError(Exception):
    pass


def top_without_includes():
    text = (ROOT / "circuits" / "pa_top.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def board(top, vdrain=VDRAIN, rload=measure.LOAD_OHM, enable_ns=None):
    fixture = (ROOT / "benches" / "pa_fixture.spice").read_text()
    if enable_ns is None:
        enable = "{vdd}"
    else:
        enable = f"pwl(0 0 {enable_ns:g}n 0 {enable_ns + 0.1:g}n {{vdd}})"
    return f"""{fixture}
Vvdd vdd_board 0 {{vdd}}
Vvdrain vdrain_board 0 {vdrain:g}
Vpaen pa_en_board 0 {enable}
Vdeten det_en_board 0 {{vdd}}
Xpa rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd {top}
Xfix rf_in rf_out pa_en det_en det_p det_n vdd vss vdrain pgnd
+ vdd_board vdrain_board pa_en_board det_en_board pa_fixture rload={rload:g}
"""


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.spice"
    path.write_text(deck)
    print(f"model_cmp: simulating {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or NGSPICE_FAILURE.search(log):
        raise CompareError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def circuit_deck(header, netlist):
    return f"""* model_cmp transistors in pa_tran's conditions
.include {header}
.include {netlist}
{top_without_includes()}
{board("pa_top")}
.control
set num_threads=1
save rf_out xpa.gate pgnd det_p det_n vss vvdd#branch
{TRAN}
let idd = -i(Vvdd)
wrdata circuit.txt v(rf_out) v(xpa.gate) v(pgnd) v(det_p) v(det_n) v(vss) idd
.endc
.end
"""


def switch_deck(header, netlist, vgate_high, vgate_low):
    start = max(vgate_low, 0.2)
    sweep = f"dc Vgate {start:.4f} {vgate_high + 0.1:.4f} 0.025"
    cv = "\n".join(f"alter Vdrain dc = {volt}\nac lin 1 1.95e9 1.95e9\n"
                   f"let c = -imag(i(Vdrain)) / (2 * pi * 1.95e9)\necho \"cv {volt} $&c\"\n"
                   f"let y_real = real(-i(Vdrain))\nlet y_imag = imag(-i(Vdrain))\necho \"ycell {volt} $&y_real $&y_imag\"\n"
                   "destroy all"
                   for volt in CV_VOLTS)
    return f"""* model_cmp switch cell
.include {header}
.include {netlist}
Vgate gate 0 0
Vdrain drain 0 dc 0 ac 1
Xcell gate drain 0 pa_switch
Vmim mim 0 dc 0 ac 1
Xmim mim 0 cap_cmim w=16u l=16u
.control
set num_threads=1

* r_on and saturation current against the gate
alter Vdrain dc = 0.05
{sweep}
let id = -i(Vdrain)
wrdata ron.txt id
destroy all
alter Vdrain dc = 2
{sweep}
let id = -i(Vdrain)
wrdata isat.txt id
destroy all

* output curve at the high plateau
alter Vgate dc = {vgate_high:.6f}
dc Vdrain 0 2.5 0.05
let id = -i(Vdrain)
wrdata iv.txt id
destroy all

* shunt MIM alone
ac lin 1 1.95e9 1.95e9
let c = -imag(i(Vmim)) / (2 * pi * 1.95e9)
let y_real = real(-i(Vmim))
let y_imag = imag(-i(Vmim))
echo "mim $&c"
echo "ymim $&y_real $&y_imag"
destroy all

* gate admittance midway between the plateaus, drain at the supply
alter Vgate dc = {(vgate_high + vgate_low) / 2:.6f}
alter Vgate acmag = 1
alter Vdrain dc = {VDRAIN}
alter Vdrain acmag = 0
ac lin 1 1.95e9 1.95e9
let yg_real = real(-i(Vgate))
let yg_imag = imag(-i(Vgate))
echo "gate $&yg_real $&yg_imag"
destroy all
alter Vgate acmag = 0
alter Vdrain acmag = 1

* output capacitance at the low plateau
alter Vgate dc = {vgate_low:.6f}
{cv}
.endc
.end
"""


def save_name(expression):
    """The vector that ngspice must keep for v(node), i(source) or -i(source)."""
    match = re.fullmatch(r"v\(([\w.]+)\)|-?i\((\w+)\)", expression)
    if not match:
        raise CompareError(f"no saved vector for {expression!r}")
    node, source = match.groups()
    return node if node else f"{source.lower()}#branch"


def model_deck(header, parameters, vdrain=VDRAIN, rload=measure.LOAD_OHM, vectors=MODEL_VECTORS, data="model.txt", preload=(),
               enable_ns=None, tran=TRAN):
    """The model in pa_tran's fixture and window.

    preload names further OSDI files for a deck run outside signoff, whose
    ngspice set-up loads the kit's compact models itself. With enable_ns the
    board's pa_en rises at that time instead of standing high from the
    operating point."""
    osdi = ROOT / "build" / "models" / "pa_model.osdi"
    if not osdi.is_file():
        raise CompareError(f"{osdi} is missing (make model)")
    p = parameters
    loads = "\n".join(f"pre_osdi {path}" for path in [*preload, osdi])
    saves = " ".join(save_name(expression) for _, expression in vectors)
    lets = "\n".join(f"let w_{name} = {expression}" for name, expression in vectors)
    return f"""* model_cmp Verilog-A model in pa_tran's conditions
.control
{loads}
.endc
.include {header}
.include {ROOT / "models" / "pa_model.spice"}
.model pa_switch_fit pa_switch_model vth={p['vth']:.6g} vround={p['vround']:.6g} beta={p['beta']:.6g} ksat={p['ksat']:.6g}
+ tgate={p['tgate']:.6g} alpha={p['alpha']:.6g} lambda={p['lambda']:.6g} knee={p['knee']:.6g} rj={p['rj']:.6g} cj0={p['cj0']:.6g} phi={p['phi']:.6g} mj={p['mj']:.6g}
.model pa_drive_fit pa_gate_drive vlow={p['vlow']:.6g} vhigh={p['vhigh']:.6g}
+ offset={p['offset']:.6g} limit={LIMIT:g} tau={p['tau']:.6g} isupply={p['isupply']:.6g}
.model pa_det_fit pa_detector gain={p['det_gain']:.6g} offset={p['det_offset']:.6g} vcm={p['det_vcm']:.6g}
{board("pa_model_top", vdrain, rload, enable_ns)}
.control
set num_threads=1
save {saves}
{tran}
{lets}
wrdata {data} {" ".join(f"w_{name}" for name, _ in vectors)}
.endc
.end
"""


def read_sweep(path):
    """First two columns of a wrdata sweep: the swept value and the vector."""
    if not path.is_file():
        raise CompareError(f"{path}: no such data file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CompareError(f"{path}: {error}") from None
    if data.shape[1] < 2 or len(data) < 3:
        raise CompareError(f"{path}: too few points")
    return data[:, 0], data[:, 1]


def output_power(time, rf_out):
    mask, _ = measure.whole_cycles(time, 20)
    return measure.power_dbm(measure.harmonic(time, rf_out, mask, 1)), mask


def gate_fit(time, gate):
    grid, values = modelfit.uniform(time, gate, 0.5e-12)
    low, high, share = modelfit.gate_levels(values)
    rise, fall = modelfit.edge_times(grid, values, low, high)
    offset = modelfit.duty_offset(share)
    tau = modelfit.fit_lag((rise + fall) / 2, LIMIT, offset)
    vlow, vhigh = modelfit.fit_plateaus(low, high, tau, LIMIT, offset)
    return {"vgate_low": low, "vgate_high": high, "vlow": vlow, "vhigh": vhigh, "high_share": share, "rise_ps": rise * 1e12,
            "fall_ps": fall * 1e12, "offset": offset, "tau": tau}


def switch_fit(folder, log, vgate_high):
    vgs, current = read_sweep(folder / "ron.txt")
    ron = 0.05 / current
    vth, beta, vround = modelfit.fit_channel(vgs, ron)

    # output curve at the high plateau gives the saturated slope and the knee
    vds, ids = read_sweep(folder / "iv.txt")
    _, slope = modelfit.fit_output_slope(vds, ids)
    vgs_sat, isat = read_sweep(folder / "isat.txt")
    keep = (vgs_sat >= vgate_high - 0.3) & (vgs_sat > vth + 0.05)
    ksat, alpha = modelfit.fit_saturation(vgs_sat[keep], isat[keep] / (1 + 2 * slope), vth, vround)
    overdrive = float(modelfit.overdrive(vgate_high, vth, vround))
    knee = modelfit.fit_knee(vds, ids, beta * overdrive, ksat * overdrive ** alpha, slope)

    mim = re.findall(r"^mim\s+(\S+)", log, re.M)
    cv = re.findall(r"^cv\s+(\S+)\s+(\S+)", log, re.M)
    if len(mim) != 1 or len(cv) != len(CV_VOLTS):
        raise CompareError("switch: the capacitance lines are missing from the log")
    volts = np.array([float(v) for v, _ in cv])
    coss = np.array([float(c) for _, c in cv]) - float(mim[0])
    cj0, phi, mj = modelfit.fit_junction(volts, coss)

    # series resistance of the output capacitance at 1 V
    ymim = re.findall(r"^ymim\s+(\S+)\s+(\S+)", log, re.M)
    ycell = re.findall(r"^ycell\s+1\.0\s+(\S+)\s+(\S+)", log, re.M)
    if len(ymim) != 1 or len(ycell) != 1:
        raise CompareError("switch: the admittance lines are missing from the log")
    rj = modelfit.series_resistance(complex(*map(float, ycell[0])), complex(*map(float, ymim[0])))

    gate = re.findall(r"^gate\s+(\S+)\s+(\S+)", log, re.M)
    if len(gate) != 1:
        raise CompareError("switch: the gate admittance line is missing from the log")
    tgate = modelfit.gate_lag(modelfit.CARRIER_HZ, complex(float(gate[0][0]), float(gate[0][1])))

    # figures at the high plateau, from the sweeps themselves
    return {"vth": vth, "beta": beta, "vround": vround, "ksat": ksat, "alpha": alpha, "lambda": slope, "knee": knee, "tgate": tgate, "rj": rj, "cj0": cj0, "phi": phi, "mj": mj,
            "ron_ohm": float(np.interp(vgate_high, vgs, ron)),
            "isat_ma": float(np.interp(vgate_high, vgs_sat, isat)) * 1e3,
            "coss0_pf": float(coss[0]) * 1e12, "coss1_pf": float(np.interp(1.0, volts, coss)) * 1e12,
            "cmim_pf": float(mim[0]) * 1e12}


def detector_fit(time, column, mask, amplitude):
    law = tester.parse_law(tester.read_text(tester.default_law_path()), "detector law")
    offset = modelfit.fit_detector_offset(law.readings, law.powers)
    reading = measure.mean_over(time, column["det_p"] - column["det_n"], mask)
    if amplitude <= offset or reading <= 0:
        raise CompareError("the detector reads nothing in the transistor run")
    vcm = measure.mean_over(time, column["det_n"] - column["vss"], mask)
    return {"det_gain": reading / (amplitude - offset), "det_offset": offset, "det_vcm": vcm, "det_reading": reading}


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = os.environ.get("SIGNOFF_DIR")
    if not (header and netlist and folder):
        print("model_cmp: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    folder = Path(folder)
    print(f"model_cmp: corner {os.environ.get('SIGNOFF_CORNER', '?')}, drain supply {VDRAIN} V", flush=True)
    try:
        # whole extracted circuit
        run_ngspice(folder, "circuit", circuit_deck(header, netlist))
        time, column = measure.read_columns(folder / "circuit.txt", CIRCUIT_VECTORS)
        pout_circuit, mask = output_power(time, column["rf_out"])
        amplitude = measure.harmonic(time, column["rf_out"], mask, 1)
        parameters = gate_fit(time[mask], (column["gate"] - column["pgnd"])[mask])
        parameters["isupply"] = measure.mean_over(time, column["idd"], mask)
        if parameters["isupply"] <= 0:
            raise CompareError("the vdd supply delivers no current in the transistor run")

        # switch cell at the driver's plateaus
        log = run_ngspice(folder, "switch", switch_deck(header, netlist, parameters["vgate_high"], parameters["vgate_low"]))
        parameters.update(switch_fit(folder, log, parameters["vgate_high"]))
        parameters.update(detector_fit(time, column, mask, amplitude))

        # model with the fitted parameters
        run_ngspice(folder, "model", model_deck(header, parameters))
        time, column = measure.read_columns(folder / "model.txt", [name for name, _ in MODEL_VECTORS])
        pout_model, _ = output_power(time, column["rf_out"])
        error = modelfit.pout_error_db(pout_model, pout_circuit)

        # the same model through a pa_en edge
        run_ngspice(folder, "model_edge", model_deck(header, parameters, data="model_edge.txt", enable_ns=ENABLE_NS, tran=EDGE_TRAN))
        time, column = measure.read_columns(folder / "model_edge.txt", [name for name, _ in MODEL_VECTORS])
        pout_edge, _ = output_power(time, column["rf_out"])
        edge_error = modelfit.pout_error_db(pout_edge, pout_model)
    except (CompareError, measure.MeasureError, modelfit.FitError, tester.ProcedureError, OSError) as error:
        print(f"model_cmp: {error}", file=sys.stderr)
        return 1

    # the fitted set for the model's long records (becsynth.modelrecords)
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "pout_circuit_dbm": pout_circuit, "pout_model_dbm": pout_model, "parameters": parameters}
    (folder / PARAMETERS_FILE).write_text(json.dumps(record, indent=1) + "\n")

    scale = {"tau": ("tau_ps", 1e12), "tgate": ("tgate_ps", 1e12), "cj0": ("cj0_pf", 1e12), "ksat": ("ksat_ma", 1e3),
             "isupply": ("isupply_ma", 1e3)}
    for name, value in parameters.items():
        label, factor = scale.get(name, (name, 1))
        print(f"{label} = {value * factor:.6g}")
    print(f"pout_circuit_dbm = {pout_circuit:.6g}")
    print(f"pout_model_dbm = {pout_model:.6g}")
    print(f"pout_err_db = {error:.6g}")
    print(f"pout_edge_dbm = {pout_edge:.6g}")
    print(f"edge_err_db = {edge_error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
