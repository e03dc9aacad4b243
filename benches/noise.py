"""Input-referred noise of the S/H at the nominal code: .noise in the sampling and in the hold configuration."""

import sh_bench as sh

from spicla import noise


def contributions(phase):
    print(f"  res_high_po share: {100 * phase.resistor_share:.1f} % ("
          + ", ".join(f"{name} {100 * share:.2f} %" for name, share in phase.resistor_shares.items()) + ")")
    blocks = sorted(phase.block_shares.items())
    print("  by block: " + ", ".join(f"{block} {100 * share:.2f} %" for block, share in blocks))
    for name, line, share in phase.contributors:
        print(f"  {100 * share:5.2f} %  {name}  ({line})")


def main():
    env = sh.environment()
    result = noise.estimate(env.header, env.leaves, env.run, noise.NOMINAL_CODE)
    hold, sampling = result.hold, result.sampling

    low, high = result.band_hz
    band = f"{low / 1e3:g} kHz to {high / 1e9:g} GHz"
    print("Estimate from two .noise runs with the clock static, the sampling configuration (clk high) "
          "and the hold configuration (clk low), added in power: ngspice has no periodic noise analysis.")
    print(f"code {result.code}, {result.temp_c:g} C, both integrated over {band}")

    # The sampling gain shows no closed-loop corner: above the loop's bandwidth CH and the 5 pF
    # load divide the input (near 0.7) until S1 and CH roll it off.
    print(f"sampling phase: signal gain {sampling.gain:.5f} (input to held voltage); noise across CHp less "
          f"CHn {sampling.out_vrms * 1e6:.1f} uV rms, {result.sampling_in_vrms * 1e6:.1f} uV at the input; "
          f"{100 * sampling.share_below_fs:.1f} % of its power below the sample rate, "
          f"{100 * sampling.tail_share:.2f} % more above the band; kT/C alone would be "
          f"{noise.sampled_ktc(result.temp_c) * 1e6:.1f} uV ({noise.SAMPLINGS} samplings of {noise.CH * 1e12:g} pF)")
    contributions(sampling)

    print(f"hold phase: signal gain {hold.gain:.5f} (held voltage to output), closed-loop -3 dB at "
          f"{hold.f3db_hz / 1e3:.1f} kHz; noise {hold.out_vrms * 1e6:.1f} uV rms at the output, "
          f"{result.hold_in_vrms * 1e6:.1f} uV at the input; {100 * hold.share_above_10x_f3db:.2f} % "
          f"of its power above 10 x f3dB, {100 * hold.share_below_fs:.1f} % below the sample rate, "
          f"{100 * hold.tail_share:.2f} % more above the band")
    contributions(hold)

    print(f"sampling_in_uvrms = {result.sampling_in_vrms * 1e6:.4g}")
    print(f"hold_in_uvrms = {result.hold_in_vrms * 1e6:.4g}")
    print(f"resistor_share_pct = {100 * hold.resistor_share:.4g}")
    print(f"vn_in_uvrms = {result.total_vrms * 1e6:.4g}")


if __name__ == "__main__":
    main()
