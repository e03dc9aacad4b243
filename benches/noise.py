"""Input-referred noise of the S/H at the nominal code: hold-phase .noise plus sampled kT/C."""

import sh_bench as sh

from spicla import noise


def main():
    env = sh.environment()
    result = noise.estimate(env.header, env.leaves, env.run / "hold", noise.NOMINAL_CODE)

    low, high = result.band_hz
    print("Estimate from .noise in the hold configuration (clock static, clk low): ngspice has no "
          "periodic noise analysis, so the sampled noise is added as kT/C of CH.")
    print(f"code {result.code}, {result.temp_c:g} C: signal gain {result.gain:.5f} (held voltage to "
          f"output), closed-loop -3 dB at {result.f3db_hz / 1e3:.1f} kHz")
    print(f"hold-phase noise over {low / 1e3:g} kHz to {high / 1e9:g} GHz: "
          f"{result.hold_out_vrms * 1e6:.1f} uV rms at the output, {result.hold_in_vrms * 1e6:.1f} uV at the input; "
          f"{100 * result.share_above_10x_f3db:.2f} % of its power above 10 x f3dB, "
          f"{100 * result.share_below_fs:.1f} % below the sample rate")
    print(f"sampled kT/C: {noise.SAMPLINGS} samplings of {noise.CH * 1e12:g} pF: {result.ktc_vrms * 1e6:.1f} uV rms")
    print(f"res_high_po share of the hold-phase noise power: {100 * result.resistor_share:.1f} % ("
          + ", ".join(f"{name} {100 * share:.2f} %" for name, share in result.resistor_shares.items()) + ")")
    blocks = sorted(result.block_shares.items())
    print("by block: " + ", ".join(f"{block} {100 * share:.2f} %" for block, share in blocks))
    for name, line, share in result.contributors:
        print(f"  {100 * share:5.2f} %  {name}  ({line})")
    print(f"hold_in_uvrms = {result.hold_in_vrms * 1e6:.4g}")
    print(f"ktc_uvrms = {result.ktc_vrms * 1e6:.4g}")
    print(f"resistor_share_pct = {100 * result.resistor_share:.4g}")
    print(f"vn_in_uvrms = {result.total_vrms * 1e6:.4g}")


if __name__ == "__main__":
    main()
