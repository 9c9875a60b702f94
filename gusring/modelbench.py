# ==============================================================================
# modelbench.py - model and model_fit command benches
# ==============================================================================
"""python3 -m gusring.modelbench model | fit

model prints the frequency, Kvco and estimated phase noise at 1.25 GHz in
the high range, with the ring and bias terms apart. Where SIGNOFF_VCTRL,
SIGNOFF_RNG and SIGNOFF_OFFSET are set it prints the same at that point and
writes model_point.csv and model_pn.csv. fit prints err_pct, the worst model
error against the macro's transistors over nine Vctrl points in each range. Every table is
simulated at the run's corner, and any failure exits non-zero.
"""

import os
import sys
from pathlib import Path

import numpy as np

from gusring import measure, rawfile
from gusring.model import (Curve, TableError, dbc, fm_phase_noise, isf_phase_noise)
from gusring.post import emit, environment
from gusring.tables import Simulator, make_model

CARRIER = 1.25e9
OFFSETS = np.logspace(4, 8, 41)
FIT_FIRST = 0.3
FIT_STEP = 0.0625
FIT_POINTS = 9
FIT_START = 140e-9
FIT_PLATEAU = 40e-9
ESTIMATE = ("note: every L(f) here is an estimate from .noise at fixed bias, because "
            "ngspice has no periodic noise analysis; ring term through a triangular ISF")


# ------------------------------------------------------------------------------
# Phase noise at one point
# ------------------------------------------------------------------------------
def ring_term(simulator, band, vctrl, vdd, offsets):
    """L(fm) of the ring's own devices, each node through its triangular ISF."""
    carrier = band.frequency(vctrl)
    currents = band.currents(vctrl)
    iin = band.converter(vctrl)
    bias = {"vbp": f"{band.bias['vbp'](iin):.5f}", "vbn": f"{band.bias['vbn'](iin):.5f}"}
    spectra = {}
    for kind, line in (("cs", None), ("csi", "xstage   in     out    bp  bn  vdd  0  stage_csi")):
        def swap(body, line=line):
            if line is None:
                return body
            old = "xstage   in     out    bp  vdd  0  stage_cs"
            if old not in body:
                raise TableError("model_stage.sp has no stage line")
            return body.replace(old, line, 1)
        simulator.run("model_stage.sp", f"model_stage_{kind}", params=bias, edit=swap)
        data = simulator.read("stage_noise.raw", ["psd"])
        spectra[kind] = Curve(data["scale"], np.real(data["psd"]), f"{kind} noise")
    total = np.zeros(len(offsets))
    for position in band.ring.positions:
        kind = "cs" if position.rise_on == "load" else "csi"
        rise = position.rise_time(currents[position.rise_on])
        fall = position.fall_time(currents[position.fall_on])
        # node capacitance from the charging current over the rising slope
        capacitance = currents[position.rise_on] * rise / vdd
        near = np.array([spectra[kind](offset) for offset in offsets])
        total += isf_phase_noise(offsets, carrier, capacitance, vdd, rise, fall,
                                 near, spectra[kind](carrier))
    return total


def bias_term(simulator, band, rng, vctrl, offsets):
    """L(fm) of the converter and bank, their stage currents' noise as FM."""
    carrier = band.frequency(vctrl)
    alphas = band.alphas(vctrl)
    simulator.run("model_bias.sp", "model_bias", params={
        "vctrl": f"{vctrl:.5f}", "rng": rng, "alpha_l": f"{alphas['load']:.5f}",
        "alpha_p": f"{alphas['psource']:.5f}", "alpha_n": f"{alphas['nsource']:.5f}"})
    data = simulator.read("bias_noise.raw", ["fm_psd"])
    spectrum = Curve(data["scale"], np.real(data["fm_psd"]), "bias FM noise")
    return fm_phase_noise(offsets, carrier, [spectrum(offset) for offset in offsets]), alphas


def phase_noise(simulator, band, rng, vctrl, vdd, offsets):
    ring = ring_term(simulator, band, vctrl, vdd, offsets)
    bias, alphas = bias_term(simulator, band, rng, vctrl, offsets)
    return ring, bias, alphas


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def simulator_here():
    return Simulator(environment("DIR"), environment("HEADER"), environment("NETLIST"))


def model():
    vdd = float(environment("VDD"))
    simulator = simulator_here()
    point = os.environ.get("SIGNOFF_VCTRL")
    wanted = {1, int(float(environment("RNG")))} if point else {1}
    ranges = make_model(simulator, vdd, sorted(wanted))
    high = ranges[1]
    vctrl = high.vctrl_for(CARRIER)
    ring, bias, alphas = phase_noise(simulator, high, 1, vctrl, vdd, np.array([1e6]))
    print(ESTIMATE)
    emit("vctrl_1g25_v", vctrl)
    emit("kvco_1g25_ghz_v", high.kvco(vctrl) / 1e9)
    emit("alpha_load", alphas["load"])
    emit("alpha_psource", alphas["psource"])
    emit("alpha_nsource", alphas["nsource"])
    emit("pn_ring_1m_dbc", float(dbc(ring[0])))
    emit("pn_bias_1m_dbc", float(dbc(bias[0])))
    emit("pn_1m_dbc", float(dbc(ring[0] + bias[0])))

    if point:
        rng = int(float(environment("RNG")))
        vctrl = float(point)
        offset = float(environment("OFFSET"))
        band = ranges[rng]
        offsets = np.union1d(OFFSETS, [offset])
        ring, bias, _ = phase_noise(simulator, band, rng, vctrl, vdd, offsets)
        at = int(np.nonzero(offsets == offset)[0][0])
        frequency = band.frequency(vctrl)
        kvco = band.kvco(vctrl)
        emit("point_f_ghz", frequency / 1e9)
        emit("point_kvco_ghz_v", kvco / 1e9)
        emit("point_pn_ring_dbc", float(dbc(ring[at])))
        emit("point_pn_bias_dbc", float(dbc(bias[at])))
        emit("point_pn_dbc", float(dbc(ring[at] + bias[at])))
        folder = Path(environment("DIR"))
        with open(folder / "model_point.csv", "w") as out:
            out.write("corner,rng,vctrl_v,f_ghz,kvco_ghz_v,offset_hz,ring_dbc,bias_dbc,total_dbc\n")
            out.write(f"{environment('CORNER')},{rng},{vctrl:.4f},{frequency / 1e9:.5f},"
                      f"{kvco / 1e9:.4f},{offset:.6g},{dbc(ring[at]):.2f},{dbc(bias[at]):.2f},"
                      f"{dbc(ring[at] + bias[at]):.2f}\n")
        with open(folder / "model_pn.csv", "w") as out:
            out.write("offset_hz,ring_dbc,bias_dbc,total_dbc\n")
            for index, value in enumerate(offsets):
                out.write(f"{value:.6g},{dbc(ring[index]):.3f},{dbc(bias[index]):.3f},"
                          f"{dbc(ring[index] + bias[index]):.3f}\n")


def fit_points(time, clock, control, vdd):
    """Frequency at each of the nine plateaus, over each plateau's second half."""
    result = []
    for index in range(FIT_POINTS):
        level = FIT_FIRST + FIT_STEP * index
        start = FIT_START + index * FIT_PLATEAU
        stop = start + FIT_PLATEAU
        span_time, span_control = measure.window(time, control, start + FIT_PLATEAU / 2, stop)
        if not np.allclose(span_control, level, atol=1e-4):
            raise TableError(f"control is not at {level:.4f} V between {start:g} and {stop:g} s")
        span_time, span_clock = measure.window(time, clock, start + FIT_PLATEAU / 2, stop)
        result.append((level, measure.frequency(span_time, span_clock, vdd / 2)))
    return result


def fit():
    vdd = float(environment("VDD"))
    simulator = simulator_here()
    ranges = make_model(simulator, vdd)
    worst = 0.0
    with open(Path(environment("DIR")) / "model_fit.csv", "w") as out:
        out.write("rng,vctrl_v,f_transistor_ghz,f_model_ghz,error_pct\n")
        for rng in (0, 1):
            simulator.run("model_fit.sp", f"model_fit_{rng}", params={"rng": rng},
                          edit=lambda body, rng=rng: body.replace("write run.raw", f"write fit_{rng}.raw"))
            data = simulator.read(f"fit_{rng}.raw", ["v(ckout)", "v(vctrl_src)"])
            for level, measured in fit_points(data["scale"], np.real(data["v(ckout)"]),
                                              np.real(data["v(vctrl_src)"]), vdd):
                predicted = ranges[rng].frequency(level)
                error = 100 * (predicted - measured) / measured
                worst = max(worst, abs(error))
                out.write(f"{rng},{level:.4f},{measured / 1e9:.5f},{predicted / 1e9:.5f},{error:.3f}\n")
                emit(f"err_{'hi' if rng else 'lo'}_{1000 * level:.0f}mv_pct", error, 4)
    emit("err_pct", worst, 4)


COMMANDS = {"model": model, "fit": fit}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        raise SystemExit(f"usage: python3 -m gusring.modelbench {'|'.join(COMMANDS)}")
    try:
        COMMANDS[argv[1]]()
    except (TableError, rawfile.RawFileError, measure.MeasureError) as error:
        raise SystemExit(f"modelbench: {error}")


if __name__ == "__main__":
    main(sys.argv)
