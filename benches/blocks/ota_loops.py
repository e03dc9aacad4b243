"""OTA block bench: PPFB loop gain L, FVF loop margin and open-loop gain at every trim code."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import sh_bench as sh  # noqa: E402

from spicla import kit, loopgain, netlist  # noqa: E402

LOAD = "5.5p"  # 5 pF bench load plus the CMFB sense capacitor


# The OTA's devices are found by their nets, so the same edits hold on the schematic and on the
# extracted OTA (renumbered devices, one a finger). The PPFB gates are driven differentially
# through a DC-closed break, so L is the half-circuit loop gain gm5 (R || r_eq). Each FVF loop is
# opened at the gate of M1C with Middlebrook's two injections, exact with loading on both sides
# of the break. M7's current is read in a 0 V source in series with its fingers.
def variants(cells):
    base = netlist.strip_comments(netlist.subckt(cells, "spicla_ota"))
    ppfb = netlist.rename(base, "ota_ppfb", ["g51", "g52", "xa", "xb"])
    m5 = {"g51": netlist.find_mos(base, "x2", "x1"), "g52": netlist.find_mos(base, "x1", "x2")}
    for net, devices in m5.items():
        for device in devices:
            ppfb = netlist.rewire(ppfb, device, 1, net)
    ppfb = netlist.add_lines(ppfb, ["Rxa x1 xa 1", "Rxb x2 xb 1"])
    fvf = netlist.rename(base, "ota_fvf", ["fr", "fd"])
    for device in netlist.find_mos(base, "d1", "a1"):
        fvf = netlist.rewire(fvf, device, 1, "fr")
    fvf = netlist.add_lines(fvf, ["Rfd d1 fd 1"])
    probe = netlist.rename(base, "ota_m7")
    for device in netlist.find_mos(base, "cmfb", "n1"):
        probe = netlist.rewire_net(probe, device, "n1", "n1m7")
    probe = netlist.add_lines(probe, ["Vm7 n1 n1m7 0"])
    return "\n".join(ppfb + fvf + probe) + "\n"


def instance(name, cell, extra_ports="", drive=0.5):
    # own inputs per instance so that the AC drives of the three copies never mix
    return f"""
Vp{name} ip{name} vcm dc 0 ac {drive}
Vn{name} in{name} vcm dc 0 ac {-drive}
Xo{name} vdd 0 ip{name} in{name} op{name} on{name} vbn vbp cm{name} vcm t0 t1 t2 {extra_ports} {cell}
Clp{name} op{name} 0 {LOAD}
Cln{name} on{name} 0 {LOAD}
* CM stand-in for the switched-capacitor CMFB, DC only: 1 GOhm holds cmfb against gmin
Ecm{name} cr{name} 0 vol='(V(op{name})+V(on{name}))/2 - V(vcm) + V(vbcm)'
Rcm{name} cr{name} cm{name} 1e9
Ccm{name} cm{name} 0 1p
"""


def deck(header, cells, code, iref=sh.IREF):
    """The three OTA copies at one code, the bias block fed with iref."""
    text = header + cells + variants(cells) + f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref {iref}
Xb vdd 0 iref vbn vbp vbcm spicla_bias
Vcm vcm 0 {{vdd/2}}
{sh.trim_sources(code, ("t0", "t1", "t2"))}"""
    text += instance("a", "ota_m7")
    text += instance("p", "ota_ppfb", "g51 g52 xa xb", drive=0)
    text += "Lb51 xb g51 1e9\nLb52 xa g52 1e9\nCb51 g51 tp 1\nCb52 g52 tn 1\n"
    text += "Vtp tp 0 dc 0 ac 0.5\nVtn tn 0 dc 0 ac -0.5\n"
    text += instance("f", "ota_fvf", "fr fd", drive=0)
    text += "Vinj fr fd dc 0 ac 1\nIinj 0 fr dc 0 ac 0\n"
    text += """
.control
set wr_singlescale
op
let cm_mv = ((v(opa)+v(ona))/2 - v(vcm))*1000
let im7_na = abs(i(v.xoa.vm7))*1e9
echo "out_cm_err_mv = $&cm_mv"
echo "m7_current_na = $&im7_na"
ac dec 20 1 1g
let gd = v(opa)-v(ona)
let lp = (v(xb)-v(xa))/(v(g51)-v(g52))
let vr = v(fr)
let vd = v(fd)
let iv = i(vinj)
let vx = v(xoa.x1)-v(xoa.x2)
wrdata run1.txt gd lp vr vd iv vx
alter vinj ac = 0
alter iinj ac = 1
ac dec 20 1 1g
let iv = i(vinj)
wrdata run2.txt iv
.endc
.end
"""
    return text


def analyse(work):
    freq, (gd, lp, vr, vd, _, vx) = loopgain.read_ac(work / "run1.txt", 6)
    _, (iv2,) = loopgain.read_ac(work / "run2.txt", 1)
    main_pm, ugb = loopgain.phase_margin(freq, gd)
    fvf_pm, fvf_ugb = loopgain.phase_margin(freq, loopgain.middlebrook(vd, vr, iv2))
    return {
        "ota_gain_db": float(20 * np.log10(abs(gd[0]))),
        "ota_ugb_khz": ugb / 1e3,
        "ota_pm_unity_deg": main_pm,
        "ppfb_loop_gain": float(np.real(lp[0])),
        "fvf_ugb_mhz": fvf_ugb / 1e6,
        "fvf_pm_deg": fvf_pm,
        "fvf_to_main_ratio": fvf_ugb / ugb,
        # the X/Y pole: X and Y take the input pair's current, so their swing is flat up to
        # 1 / (2 pi R_XY C_XY) (the paper's eq. 6 with the drawn C_XY)
        "xy_pole_khz": corner_frequency(freq, vx) / 1e3,
    }


def corner_frequency(freq, response):
    """First frequency at which |response| falls 3 dB below its value at the lowest frequency."""
    magnitude = np.abs(response)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("no -3 dB point in the swept band")
    k = below[0]
    # interpolate in log frequency between the last point above and the first below
    f0, f1 = np.log10(freq[k - 1]), np.log10(freq[k])
    m0, m1 = magnitude[k - 1], magnitude[k]
    target = magnitude[0] / np.sqrt(2)
    return float(10 ** (f0 + (f1 - f0) * (m0 - target) / (m0 - m1)))


def main(iref=sh.IREF):
    env = sh.environment()
    # the bias block is a fixture here: the command's netlist carries the OTA alone
    cells = env.leaves
    for code in range(8):
        work = env.run / f"code{code}"
        log = kit.run_deck(deck(env.header, cells, code, iref), work)
        print(f"code = {code}")
        for name, value in kit.figures(log):
            if name in ("out_cm_err_mv", "m7_current_na"):
                print(f"{name} = {value:.4g}")
        for name, value in analyse(work).items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
