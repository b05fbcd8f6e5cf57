"""Model bench: the model from block runs at the corner, against the whole TIA's ac."""

import json
import math
import os
import sys

import numpy as np

from measure import netlist
from measure.signals import ReadoutError, read_log_value, read_table

from . import blocks, filter as model

ATTENUATION_RATIO = 5.0
REFERENCE_HZ = 100e3
REQUIRED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RANGE_MHZ", "SIGNOFF_TEMP")


def tia_deck(env):
    return "\n".join([
        f"* model bench: whole TIA ac at {env.get('SIGNOFF_CORNER', 'the corner')}",
        blocks.header(env),
        netlist.expand(blocks.TOP),
        netlist.expand("benches/fixture.inc"),
        "xdut iinp iinn outp outn sel1m park1m trim0 trim1 trim2 trim3 iref vdd 0 tia",
        "ipd pdn pdp dc 0 ac 0",
        ".control",
        "alter @ipd[acmag] = 0.5",
        "ac dec 50 10k 200meg",
        "let vd = v(outp) - v(outn)",
        "let vd_re = real(vd)",
        "let vd_im = imag(vd)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata tia.txt vd_re vd_im",
        ".endc",
        ".end",
        ""])


def response_db(freqs, response, at_hz):
    """|response| in dB at one frequency, interpolated in log frequency."""
    freqs = np.asarray(freqs, dtype=float)
    if not freqs[0] <= at_hz <= freqs[-1]:
        raise ReadoutError(f"{at_hz:g} Hz lies outside the response")
    magnitude = 20 * np.log10(np.abs(np.asarray(response, dtype=complex)))
    return float(np.interp(math.log(at_hz), np.log(freqs), magnitude))


def attenuation_db(freqs, response, bw_hz, ratio=ATTENUATION_RATIO, reference_hz=REFERENCE_HZ):
    """Passband at the reference over the response at ratio times the bandwidth, in dB."""
    return response_db(freqs, response, reference_hz) - response_db(freqs, response, ratio * bw_hz)


def environment(env):
    missing = [name for name in REQUIRED if not env.get(name)]
    if missing:
        raise ReadoutError(f"not set: {', '.join(missing)}")
    return env["SIGNOFF_DIR"], int(float(env["SIGNOFF_RANGE_MHZ"])), float(env["SIGNOFF_TEMP"])


def run(env):
    folder, range_mhz, temp_c = environment(env)
    bw_hz = range_mhz * 1e6

    # passives and switches, then the whole TIA with its trim search
    values = blocks.measure_passives(env, folder)
    log = blocks.run_deck(tia_deck(env), folder, "tia")
    code = read_log_value(log, "trim_code")
    table = read_table(os.path.join(folder, "tia.txt"))
    freqs = table["frequency"]
    transistors = table["vd_re"] + 1j * table["vd_im"]

    # op-amps in the loads of this range and code
    banks = blocks.range_values(values, range_mhz, code)
    loads = blocks.opamp_loads(values, banks)
    blocks.run_opamp(env, folder, "a", loads)
    loads = blocks.opamp_loads(values, banks, blocks.read_input_cap(folder, "a"))
    for tag in ("b", "c"):
        blocks.run_opamp(env, folder, tag, loads)
    blocks.run_swing(env, folder, loads)
    opamps = blocks.read_opamps(folder)
    tia = blocks.build_filter(values, banks, opamps, temp_c)
    # what the sweeps need to rebuild this model without simulating again
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"values": values, "range_mhz": range_mhz, "trim_code": code, "temp_c": temp_c,
                   "vdd": float(env.get("SIGNOFF_VDD", "nan"))}, handle, indent=1)

    predicted = model.transimpedance(tia, freqs)
    figures = {"trim_code": code,
               "att5_transistor_db": attenuation_db(freqs, transistors, bw_hz),
               "att5_model_db": attenuation_db(freqs, predicted, bw_hz)}
    figures["att5_error_db"] = abs(figures["att5_model_db"] - figures["att5_transistor_db"])
    figures["gain_model_dbohm"] = response_db(freqs, predicted, REFERENCE_HZ)
    figures["gain_transistor_dbohm"] = response_db(freqs, transistors, REFERENCE_HZ)
    figures["noise_model_na"] = model.input_noise_na(tia)
    figures["offset_model_mv"] = abs(opamps["offset_a_v"]) * 1e3
    for name in ("opampa", "opampb", "opampc"):
        macro = opamps[name]
        figures[f"{name}_gbw_mhz"] = macro.gbw_hz / 1e6
        figures[f"{name}_second_pole_mhz"] = macro.second_pole_hz / 1e6
        figures[f"{name}_dc_gain_db"] = 20 * math.log10(macro.dc_gain)
        figures[f"{name}_input_cap_pf"] = macro.input_cap * 1e12
        figures[f"{name}_swing_mv"] = macro.swing_v * 1e3
        figures[f"{name}_noise_nv"] = float(macro.noise([1e6])[0]) * 1e9
    figures["rf_kohm"] = tia.rf / 1e3
    figures["r1_kohm"] = tia.r1 / 1e3
    figures["r2_kohm"] = tia.r2 / 1e3
    figures["cf_pf"] = sum(c for c, _ in tia.cf) * 1e12
    figures["cin_pf"] = sum(c for c, _ in tia.cin) * 1e12
    figures["c1_pf"] = sum(c for c, _ in tia.c1) * 1e12
    return figures


def main():
    try:
        figures = run(os.environ)
    except (ReadoutError, OSError, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
