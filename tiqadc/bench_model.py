"""Model bench: the threshold model at the corner against the bank's DC sweep, and its SNDR on a sine."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import converter, measure, model, post_noise
from .spicerun import ROOT, Setup

SWEEP_STEP = "0.5m"
MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
# mismatch draws of the SNDR figure, which prints the worst
DRAWS = 20


def _size(size):
    return model._device(size)


def _header(setup, title):
    return f"{title}\n.include \"{setup.header}\"\n.param vdd={setup.vdd}\nvdd vdd 0 {{vdd}}\n"


def _wrdata(name, vectors):
    return ("\n.control\nrun\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {name} {' '.join(vectors)}\n.endc\n.end\n")


def _stage(name, output, node, nmos, pmos):
    return (f"xp{name} {output} {node} vdd vdd sg13_lv_pmos {_size(pmos)}\n"
            f"xn{name} {output} {node} 0 0 sg13_lv_nmos {_size(nmos)}\n")


def trip_deck(setup):
    """The second inverter and the booster, swept from their input o1."""
    return (_header(setup, "* second-stage trip level") + "vo1 o1 0 0\n"
            + _stage("2", "o2", "o1", model.SECOND["nmos"], model.SECOND["pmos"])
            + _stage("3", "tb", "o2", model.BOOSTER["nmos"], model.BOOSTER["pmos"])
            + _stage("4", "t", "tb", model.BOOSTER["nmos"], model.BOOSTER["pmos"])
            + f".dc vo1 0 {{vdd}} {SWEEP_STEP}" + _wrdata("trip.txt", ["v(t)"]))


def trip_level(path, vdd):
    """o1 at which t falls through vdd/2."""
    data = measure.read_wrdata(path, ["v-sweep", "v(t)"])
    return measure.crossing(data["v-sweep"], vdd - data["v(t)"], vdd / 2)


def stack_deck(setup, trip):
    """Every channel's two stacks, with the drain held at the trip level, and again with the gating
    device's gate GATE_STEP towards off."""
    lines = [_header(setup, "* first-inverter stacks at the trip level"),
             f".param trip={trip:.6f} step={model.GATE_STEP}",
             "vvh vh 0 0", "ven en 0 {vdd}", "ven_b en_b 0 0", "ven_s en_s 0 {vdd - step}", "ven_bs en_bs 0 {step}"]
    for k, (nmos, pmos) in enumerate(zip(model.NMOS, model.PMOS), 1):
        for tag, gate_n, gate_p in (("", "en", "en_b"), ("s", "en_s", "en_bs")):
            lines += [
                f"vdn{tag}{k} on{tag}{k} 0 {{trip}}",
                f"xgn{tag}{k} on{tag}{k} {gate_n} dn{tag}{k} 0 sg13_lv_nmos {_size(model.NMOS_GATE)}",
                f"xmn{tag}{k} dn{tag}{k} vh 0 0 sg13_lv_nmos {_size(nmos)}",
                f"vup{tag}{k} op{tag}{k} 0 {{trip}}",
                f"xgp{tag}{k} op{tag}{k} {gate_p} dp{tag}{k} vdd sg13_lv_pmos {_size(model.PMOS_GATE)}",
                f"xmp{tag}{k} dp{tag}{k} vh vdd vdd sg13_lv_pmos {_size(pmos)}",
            ]
    lines.append(f".dc vvh 0 {{vdd}} {SWEEP_STEP}")
    return "\n".join(lines) + _wrdata("stacks.txt", stack_vectors())


def stack_vectors():
    return [f"{source}{tag}{k}#branch" for k in range(1, model.CHANNELS + 1)
            for tag in ("", "s") for source in ("vdn", "vup")]


def read_stacks(path):
    """Pull-down and pull-up stacks of each channel. Both must carry positive current."""
    data = measure.read_wrdata(path, ["v-sweep", *stack_vectors()])
    vh, stacks = data["v-sweep"], []
    for k in range(1, model.CHANNELS + 1):
        # the pull-down sinks the drain source's current, and the pull-up feeds it
        down = model.Stack(vh, -data[f"vdn{k}#branch"], -data[f"vdns{k}#branch"])
        up = model.Stack(vh, data[f"vup{k}#branch"], data[f"vups{k}#branch"])
        if down.current[-1] <= 0 or up.current[0] <= 0:
            raise model.ModelError(f"channel {k}: a stack's current has the wrong sign")
        stacks.append((down, up))
    return stacks


def noise_deck(setup, thresholds):
    """Each channel on its own, from the model's sizes, biased at the model's threshold."""
    lines = [_header(setup, "* first-inverter noise at the model's thresholds"),
             "ven en 0 {vdd}", "ven_b en_b 0 0"]
    for k, (nmos, pmos, level) in enumerate(zip(model.NMOS, model.PMOS, thresholds), 1):
        keeper = _size(model.KEEPER)
        lines += [
            f"vin{k} src{k} 0 dc {level:.6f} ac 1",
            f"rsrc{k} src{k} vh{k} {converter.SOURCE_RESISTANCE}",
            f"cpin{k} vh{k} 0 {converter.PIN_CAPACITANCE}",
            f"xpm{k} dp{k} vh{k} vdd vdd sg13_lv_pmos {_size(pmos)}",
            f"xpg{k} o1_{k} en_b dp{k} vdd sg13_lv_pmos {_size(model.PMOS_GATE)}",
            f"xng{k} o1_{k} en dn{k} 0 sg13_lv_nmos {_size(model.NMOS_GATE)}",
            f"xnm{k} dn{k} vh{k} 0 0 sg13_lv_nmos {_size(nmos)}",
            f"xkp{k} kp{k} t{k} vdd vdd sg13_lv_pmos {keeper}",
            f"xkpg{k} o1_{k} en kp{k} vdd sg13_lv_pmos {keeper}",
            f"xkng{k} o1_{k} en_b kn{k} 0 sg13_lv_nmos {keeper}",
            f"xkn{k} kn{k} t{k} 0 0 sg13_lv_nmos {keeper}",
            _stage(f"2_{k}", f"o2_{k}", f"o1_{k}", model.SECOND["nmos"], model.SECOND["pmos"]).rstrip(),
            _stage(f"3_{k}", f"tb{k}", f"o2_{k}", model.BOOSTER["nmos"], model.BOOSTER["pmos"]).rstrip(),
            _stage(f"4_{k}", f"t{k}", f"tb{k}", model.BOOSTER["nmos"], model.BOOSTER["pmos"]).rstrip(),
        ]
    control = [".control", "ac lin 1 1k 1k"]
    control += [f"let gain{k} = abs(v(o1_{k}))" for k in range(1, model.CHANNELS + 1)]
    control += [f"echo \"gain{k} = $&gain{k}\"" for k in range(1, model.CHANNELS + 1)]
    for k in range(1, model.CHANNELS + 1):
        control += [f"noise v(o1_{k}) vin{k} dec 20 1k 50meg", "set onoise = $&onoise_total",
                    f"echo \"onoise{k} = $onoise\"", "destroy all"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def read_noise(log):
    names = [f"gain{k}" for k in range(1, model.CHANNELS + 1)] + [f"onoise{k}" for k in range(1, model.CHANNELS + 1)]
    values = measure.printed(log, names)
    return values[:model.CHANNELS], values[model.CHANNELS:]


def characterise(setup):
    """The model's thresholds and the weights of their mismatch, from the device runs at this corner."""
    setup.run("trip", trip_deck(setup), 5)
    trip = trip_level(setup.folder / "trip.txt", setup.vdd)
    setup.run("stacks", stack_deck(setup, trip), 5)
    channels = [model.solve(down, up) for down, up in read_stacks(setup.folder / "stacks.txt")]
    return trip, channels


def kit_mismatch():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    return model.kit_mismatch(pdk / MISMATCH_LIBRARY)


def write_table(path, thresholds, corner):
    lines = ["# thresholds of the tiq bank in volts, channel 1 first, from the threshold model at "
             f"{corner}", "# written by python3 -m tiqadc.bench_model --table; do not edit by hand"]
    lines += [f"{level:.6f}" for level in thresholds]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", help="write the model's thresholds at this corner to the file, and stop")
    args = parser.parse_args(argv)

    setup = Setup("model")
    trip, channels = characterise(setup)
    thresholds = np.array([channel.threshold for channel in channels])
    if args.table:
        write_table(args.table, thresholds, setup.corner)
        return 0

    parameters = kit_mismatch()
    sigma = np.array([model.threshold_sigma(channel, nmos, pmos, parameters)
                      for channel, nmos, pmos in zip(channels, model.NMOS, model.PMOS)])

    setup.run("noise", noise_deck(setup, thresholds), 5)
    gains, onoise = read_noise((setup.folder / "noise.log").read_text())
    channel_noise = np.array([model.input_noise_v(value, gain) for value, gain in zip(onoise, gains)])
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    c_hold = post_noise.hold_capacitance(ROOT / "spice" / "tiq_sample.sp", os.environ.get("SIGNOFF_CAP", "typ"))
    sampled = model.sampled_noise_v(c_hold, temp)

    bank = converter.dc_thresholds(setup)
    errors = model.threshold_errors(thresholds, bank)
    lsb = measure.lsb(bank)
    sndr = [model.sine_sndr(thresholds, sigma, channel_noise, sampled, seed) for seed in range(1, DRAWS + 1)]

    print(f"trip_v = {trip:.6f}")
    for k, (level, transistor, error) in enumerate(zip(thresholds, bank, errors), 1):
        print(f"model_thr{k}_v = {level:.6f}")
        print(f"bank_thr{k}_v = {transistor:.6f}")
        print(f"error{k}_lsb = {error:+.4f}")
        print(f"sigma{k}_mv = {sigma[k - 1] * 1e3:.4f}")
        print(f"noise{k}_uv = {channel_noise[k - 1] * 1e6:.3f}")
    print(f"sampled_noise_uv = {sampled * 1e6:.3f}")
    print(f"sigma_max_lsb = {sigma.max() / lsb:.4f}")
    print(f"noise_max_lsb = {np.hypot(channel_noise, sampled).max() / lsb:.5f}")
    print(f"sndr_mean_db = {np.mean(sndr):.3f}")
    print(f"sndr_db = {min(sndr):.3f}")
    print(f"threshold_error_lsb = {np.abs(errors).max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
