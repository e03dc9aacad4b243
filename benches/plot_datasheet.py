"""Datasheet plots from a model bench run folder: held error over the ramp, full-scale step, model spectrum."""

import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import sh_bench as sh  # noqa: E402

from spicla import kit, model, shrecord  # noqa: E402

LSB_MV = 1000.0 / 256


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def held_error(run, corner, vdd, out):
    record = sh.Record(run / "ramp", vdd)
    levels = [0.0] * sh.WARMUP + sh.RAMP + sh.REVERSALS
    judged = record.judged(levels)[:len(sh.RAMP)]
    held = np.loadtxt(run / "icarus" / "ramp.held")[sh.WARMUP:sh.WARMUP + len(sh.RAMP), 1]
    vin = np.array([s.vin for s in judged])
    transistors = np.array([s.held for s in judged])
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(vin, (transistors - vin) * 1e3, "o-", ms=3, lw=0.8, label="transistors, extracted leaves")
    axis.plot(vin, (held - vin) * 1e3, "x--", ms=4, lw=0.8, label="model")
    fit = np.polyval(np.polyfit(vin, transistors, 1), vin)
    axis.plot(vin, (transistors - fit) * 1e3, "s:", ms=3, lw=0.8, label="INL (transistors, from best line)")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("held - input (mV)")
    right = axis.secondary_yaxis("right", functions=(lambda mv: mv / LSB_MV, lambda lsb: lsb * LSB_MV))
    right.set_ylabel("8-bit LSB")
    axis.set_title(f"Held error over the 16-step ramp, {corner}, trimmed code", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, out / f"held_error_{corner}.png")


def step(run, corner, vdd, out):
    record = sh.Record(run / "points", vdd)
    sample = record.samples[-1]  # +FS, the last DC point
    t, v = shrecord.hold_record(record.t, record.vout, sample)
    time_us = (t - sample.t_hold) * 1e6
    figure, (axis, error) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    axis.plot(time_us, v, lw=0.9)
    axis.set_ylabel("outp - outn (V)")
    axis.set_title(f"Full-scale hold step, {corner}, trimmed code, transistors", fontsize=9)
    axis.grid(alpha=0.3)
    error.semilogy(time_us, np.abs(v - sample.held) * 1e3, lw=0.9)
    error.axhline(sh.SETTLE_TOL * 1e3, color="0.5", ls="--", lw=0.8, label="0.1% FS")
    error.set_ylim(1e-3, 1e3)
    error.set_xlim(0, 10)
    error.set_xlabel("time from the start of hold (us)")
    error.set_ylabel("|error| (mV)")
    error.legend(fontsize=7)
    error.grid(alpha=0.3)
    save(figure, out / f"step_{corner}.png")


def spectrum(run, corner, out):
    held = np.loadtxt(run / "icarus" / "sine.held")[:, 1]
    power = np.abs(np.fft.rfft(held)) ** 2
    power[1:-1] *= 2
    full_scale = (model.SINE_AMPLITUDE * held.size / 2) ** 2 * 2
    freq = np.arange(power.size) * 20.0 / held.size  # kHz at 20 kS/s
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(freq[1:], 10 * np.log10(power[1:] / full_scale), lw=0.7)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model output spectrum, {corner}: {model.SINE_SAMPLES} points, "
                   f"{model.SINE_CYCLES} cycles, 1.0 Vpp, noise on", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / f"spectrum_{corner}.png")


def main(run, out):
    run, out = pathlib.Path(run), pathlib.Path(out)
    corner = run.name
    vdd = kit.corner(corner)["vdd"]
    out.mkdir(parents=True, exist_ok=True)
    held_error(run, corner, vdd, out)
    step(run, corner, vdd, out)
    spectrum(run, corner, out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
