"""Error budget of the channel: THD, noise, PSRR, offset and loss, split across the blocks.

Run as: python3 -m torrentmeas.budget --model-runs DIR --noise RAW --values CSV."""

import argparse
import copy
import json
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import datasheet, model, noise, raw
from .waveform import MeasureError

LOAD_OHMS = 32.0
POWER = 16e-3
FULL_SCALE_RMS = 1.5 / math.sqrt(2)

# the model's parameter groups, by the block whose simulation gave them
GROUPS = {
    "ota (gain, bandwidth)": ("ota", ("a0", "gbw_hz")),
    "ota (offset, common mode)": ("ota", ("vos_v", "vos_cm_slope")),
    "loopnet (resistors, capacitors)": ("loop", None),
    "bias and trigen (triangle shape)": ("tri", None),
    "cmp (delay against slope, offset, skew)": ("cmp", None),
    "predrv and hbridge (edge delay against current)": ("bridge", ("currents_a", "delay_rise_s", "delay_fall_s")),
    "hbridge (on-resistance)": ("bridge", ("ron_p_ohm", "ron_n_ohm")),
}


class BudgetError(ValueError):
    pass


def with_group(ideal, params, group):
    """The ideal channel with one group of parameters taken from the circuits."""
    section, keys = GROUPS[group]
    mixed = copy.deepcopy(ideal)
    if keys is None:
        mixed[section] = copy.deepcopy(params[section])
    else:
        for key in keys:
            mixed[section][key] = copy.deepcopy(params[section][key])
    return mixed


def power_sum_db(levels_db):
    """Root sum of squares of shares given in dB."""
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_db))


def worst_of(values, lower_is_worse):
    if not values:
        raise BudgetError("no figures to take the worst of")
    return min(values) if lower_is_worse else max(values)


def read_runs(folder):
    """params.json of each run of the model bench under folder: the nominal run and the samples."""
    folder = Path(folder)
    files = sorted(folder.rglob("params.json"))
    if not files:
        raise BudgetError(f"{folder}: no params.json of a model bench run")
    nominal, samples = None, []
    for path in files:
        params = json.loads(path.read_text())
        model.validate(params)
        if "sample" in path.parent.name:
            samples.append(params)
        elif nominal is None:
            nominal = params
    if nominal is None or not samples:
        raise BudgetError(f"{folder}: the budget needs the nominal run and mismatch samples of the model bench")
    return nominal, samples


def thd_shares(nominal, scratch):
    ideal = model.ideal_params(nominal["vbat"])
    shares = {"model floor (ideal parameters)": model.run(ideal, "thd", scratch)["thd_db"]}
    for group in GROUPS:
        shares[group] = model.run(with_group(ideal, nominal, group), "thd", scratch)["thd_db"]
    total = model.run(nominal, "thd", scratch)["thd_db"]
    return shares, total


def psrr_shares(samples, scratch):
    groups = ("loopnet (resistors, capacitors)", "ota (offset, common mode)", "cmp (delay against slope, offset, skew)")
    shares = {}
    for group in groups:
        figures = []
        for params in samples:
            ideal = model.ideal_params(params["vbat"])
            figures.append(model.run(with_group(ideal, params, group), "psrr", scratch)["psrr_db"])
        shares[group] = worst_of(figures, lower_is_worse=True)
    total = worst_of([model.run(params, "psrr", scratch)["psrr_db"] for params in samples], lower_is_worse=True)
    return shares, total


def offset_shares(samples):
    """Output offset in mV, three sigma over the samples: the OTA's offset times the noise gain, and
    the resistors' imbalance against the input and bridge common modes."""
    ota, resistors = [], []
    for params in samples:
        loop, vbat = params["loop"], params["vbat"]
        gain = 0.5 * (loop["rfb_p"] / loop["rin_n"] + loop["rfb_n"] / loop["rin_p"])
        ota.append((1 + gain) * params["ota"]["vos_v"])
        summing = params["ota"]["cm_in_v"]
        error = (0.9 - summing) * (1 / loop["rin_p"] - 1 / loop["rin_n"]) + (vbat / 2 - summing) * (1 / loop["rfb_n"] - 1 / loop["rfb_p"])
        resistors.append(error * 0.5 * (loop["rfb_p"] + loop["rfb_n"]))
    three_sigma = lambda values: 3e3 * float(np.std(values, ddof=1))
    return {"ota (input offset times 3)": three_sigma(ota), "loopnet (resistor imbalance)": three_sigma(resistors)}


def loss_shares(nominal, values):
    """Losses at 16 mW and 3.6 V, tt: idle and efficiency from the transistor runs, conduction from
    the bridge's on-resistance; the rest of the efficiency run's loss is carrier ripple, dead time and
    switching."""
    idle = worst_of([value for where, value in values.get("idle", []) if where.startswith("tt")], lower_is_worse=False)
    efficiency = [value for where, value in values.get("efficiency", []) if where.startswith("tt")]
    if not efficiency:
        raise BudgetError("the values hold no efficiency figure at tt")
    total = POWER * 1e3 * (100 / efficiency[0] - 1)
    current = math.sqrt(POWER / LOAD_OHMS)
    conduction = current ** 2 * (nominal["bridge"]["ron_p_ohm"] + nominal["bridge"]["ron_n_ohm"]) * 1e3
    rest = total - idle - conduction
    if rest < 0:
        raise BudgetError("idle and conduction losses exceed the efficiency run's loss")
    return {"all blocks, idle (idle bench)": idle, "hbridge, conduction (model bench Ron)": conduction,
            "predrv and hbridge, ripple, dead time and switching (rest of the efficiency run)": rest}, total


def table(title, unit, shares, total, limit, note, total_label="total"):
    lines = [f"## {title}", "", note, "", f"| Block | Share ({unit}) |", "|---|---|"]
    lines += [f"| {name} | {value:.3g} |" for name, value in shares.items()]
    lines += [f"| {total_label} | {total:.3g} |", f"| specification | {limit} |", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="torrentmeas.budget")
    parser.add_argument("--model-runs", required=True, help="folder of a signoff sim run of the model bench at tt")
    parser.add_argument("--noise", required=True, help="noise_total.raw of the noise bench at tt")
    parser.add_argument("--values", required=True, help="values.csv of a signoff run of signoff/torrent_bridge.toml")
    parser.add_argument("--values-run", required=True, help="words that name that run")
    arguments = parser.parse_args(argv)
    try:
        nominal, samples = read_runs(arguments.model_runs)
        values = datasheet.read_values(arguments.values)
        with tempfile.TemporaryDirectory() as scratch:
            thd, thd_total = thd_shares(nominal, scratch)
            psrr, psrr_total = psrr_shares(samples, scratch)
        offsets = offset_shares(samples)
        blocks, noise_total = noise.contributions(arguments.noise)
        losses, loss_total = loss_shares(nominal, values)
    except (BudgetError, MeasureError, raw.RawError, model.ModelError, datasheet.DatasheetError, OSError, KeyError) as error:
        print(f"Error: budget: {error}", file=sys.stderr)
        return 1

    transistor_offset = worst_of([value for _, value in values.get("offset", [])], lower_is_worse=False)
    noise_uv = {name: value * 1e6 for name, value in blocks.items()}
    print("# torrent-bridge error budget\n")
    print(table("THD at 16 mW, 3.6 V, 1 kHz", "dB", thd, thd_total, "≤ -70 dB",
                f"Each share is a model run (make model) with the typical corner's parameters of one group and ideal ones elsewhere; "
                f"the total is the model with all of them. Their power sum is {power_sum_db(list(thd.values())):.1f} dB."))
    print(table("PSRR, 100 mV at 217 Hz on 3.6 V", "dB, worst sample", psrr, psrr_total, "≥ 65 dB",
                f"Model runs on the {len(samples)} mismatch samples of the model bench at tt, one group from the circuits at a time."))
    print(table("Output offset", "mV, three sigma", offsets, transistor_offset, "≤ 20 mV",
                f"From the model bench's block simulations of {len(samples)} samples at tt; the total is the worst "
                f"sample of the transistor offset bench ({arguments.values_run}).", "total, worst transistor sample"))
    print(table("Idle output noise, 20 Hz to 20 kHz", "µV rms", noise_uv, noise_total * 1e6,
                "no row; SNR against full scale " + f"{20 * math.log10(FULL_SCALE_RMS / noise_total):.1f} dB",
                "An estimate from .noise on the front end with the modulator replaced by its averaged gain (benches/noise.sp); "
                "the comparators, the bridges and the sampling of the ripple are not in it."))
    print(table("Loss at 16 mW, 3.6 V, tt", "mW", losses, loss_total, "≤ 5.33 mW (75 % efficiency)",
                f"From the transistor idle and efficiency runs ({arguments.values_run}) and the model bench's on-resistance."))
    return 0


if __name__ == "__main__":
    sys.exit(main())
