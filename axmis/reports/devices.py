"""Devices report"""

from pathlib import Path

from axmis import kit
from axmis.reports.common import pyplot

# How each model family gives the gate-to-channel capacitance, by the sign of its cross capacitances
CAPACITANCE = {-1.0: ("-(csg + cdg)", "toxe", "epsrox"), 1.0: ("+(csg + cdg)", "toxo", "epsroxo")}


def devices_markdown(result):
    corner = result["corner"]
    factors = sorted(result["devices"][0]["rc"], key=float)
    decades = result["sweep"]["weak_decades"]
    vd_lin = result["sweep"]["vd_lin"]
    models = kit.kit_info(result["kit"])["models"]
    section = kit.kit_info(result["kit"])["sections"][0].format(process=corner["process"])
    sky130 = result["kit"] == "sky130"
    device_names = "nfet_01v8 and pfet_01v8" if sky130 else f"{models['nfet']} and {models['pfet']}"
    lines = [
        f"# Devices at {result['result']}",
        "",
        f"Nominal characterisation of {device_names} with the {result['kit']} models of section "
        f"{section}, at {corner['vdd']:g} V and {corner['temp']:g} C. "
        f"Made by `axmis devices` and `axmis report` from {Path(result['study']).name} "
        f"at commit {result['run']['commit']}. Pfet figures are magnitudes of a mirrored sweep.",
        "",
        "## Thresholds",
        "",
        f"I_crit is the thesis's critical current, the current of the {vd_lin * 1e3:g} mV curve at VG = Vth0. "
        f"DIBL is the constant-current DIBL at I_crit, the gate-voltage shift between the {vd_lin * 1e3:g} mV and "
        f"VDD curves at I_crit over VDD - {vd_lin * 1e3:g} mV, with each crossing read on a 1 mV sub-sweep. "
        f"The weak-inversion DIBL compares the curves at I_ref = I_crit / (1 - exp(-q VD/kT)) / {10 ** decades:g}, "
        f"with the {vd_lin * 1e3:g} mV curve divided by the same drain factor. It is given for comparison and is "
        "used nowhere else.",
        "",
        "| Device | Vth0 (V) | I_crit (A) | DIBL (V/V) | Vth_sat (V) | I_ref (A) | Weak-inversion DIBL (V/V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in result["devices"]:
        weak = row["weak"]
        compared = (f"{weak['i_ref']:.3e} | {weak['dibl_weak']:.5f}" if isinstance(weak, dict)
                    else f"not read ({weak}) |")
        lines.append(f"| {row['name']} | {row['vth0']:.4f} | {row['icrit']:.3e} | {row['dibl']:.5f} | "
                     f"{row['vth_sat']:.4f} | {compared} |")

    lines += [
        "",
        "## Backscattering coefficient",
        "",
        f"r_c is fitted with lmfit over VG = {result['fit']['vg_ref']:g} +- {result['fit']['half_window']:g} V "
        "at VD = VDD. "
        "The column with the weak-inversion DIBL refits r_c at v_inj with that DIBL in place of the model's.",
        "",
        "| Device | " + " | ".join(f"r_c at {float(f):g} v_inj" for f in factors)
        + " | r_c with the weak-inversion DIBL | r_c(VG) range |",
        "|---|" + "---|" * len(factors) + "---|---|",
    ]
    for row in result["devices"]:
        steps = row["rc_steps"]["rc"]
        compared = f"{row['weak']['rc_weak']:.4f}" if isinstance(row["weak"], dict) else "not read"
        lines.append(f"| {row['name']} | " + " | ".join(f"{row['rc'][f]:.4f}" for f in factors)
                     + f" | {compared} | {min(steps):.3f} to {max(steps):.3f} |")

    lines += long_section(result)

    ceff = result["ceff"]
    capacitance, thickness, permittivity = CAPACITANCE[kit.kit_info(result["kit"])["cap_sign"]]
    charged = any(cap["charge"] is not None for cap in ceff.values())
    lines += [
        "",
        "## Effective capacitance",
        "",
        f"C_eff is {capacitance} of W = 2 um devices of two lengths at VD = 0, differenced over the lengths, "
        f"averaged over VG = {result['fit']['vg_ref']:g} +- {result['fit']['half_window']:g} V. "
        + ("The charge method takes the slope of -(qs + qd) over the same window. " if charged else
           "The models give no terminal charges, so there is no charge method. ")
        + f"C_ox is {permittivity} eps0 / {thickness} of the model card.",
        "",
        f"| Type | C_eff (uF/cm2) | Charge method (uF/cm2) | Difference | {thickness} (nm) | C_ox (uF/cm2) | "
        "C_eff / C_ox |",
        "|---|---|---|---|---|---|---|",
    ]
    for kind, cap in ceff.items():
        if cap["charge"] is None:
            charge, difference = "none", "none"
        else:
            charge, difference = f"{cap['charge'] * 100:.4f}", f"{cap['charge'] / cap['capacitance'] - 1:+.2%}"
        lines.append(f"| {kind} | {cap['capacitance'] * 100:.4f} | {charge} | {difference} | "
                     f"{cap['toxe'] * 1e9:.3f} | {cap['oxide'] * 100:.4f} | {cap['capacitance'] / cap['oxide']:.3f} |")

    lines += ["", "## Injection velocity", "", "| Type | v_inj (cm/s) | Basis |", "|---|---|---|"]
    for kind, velocity in result["v_inj"].items():
        lines.append(f"| {kind} | {velocity * 100:.3g} | {result['basis'][kind]} |")

    lines += [
        "",
        "## Extraction check",
        "",
        "The deck extracts Vth0 and DIBL a second time in ngspice's own control commands from the same sweeps. "
        "Largest differences in this run:",
        "",
    ]
    dvth0 = max(abs(row["vth0"] - row["ngspice"]["vth0"]) for row in result["devices"])
    ddibl = max(abs(row["dibl"] - row["ngspice"]["dibl"]) for row in result["devices"])
    lines += [f"| Figure | Largest difference |", "|---|---|",
              f"| Vth0 | {dvth0 * 1e3:.4f} mV |", f"| DIBL | {ddibl:.2e} V/V |", ""]
    return "\n".join(lines)


def long_section(result):
    """DIBL of the longest devices at one, two and three decades below I_crit."""
    rows = [row for row in result["devices"] if "dibl_decades" in row]
    if not rows:
        return []
    decades = sorted(rows[0]["dibl_decades"], key=int)
    lines = [
        "",
        "## Long devices",
        "",
        f"The weak-inversion DIBL of the L = {rows[0]['length']:g} um devices with I_ref taken at one, two and "
        "three decades below I_crit, each with the drain factor removed from the 10 mV curve. Where the barrier "
        "does not move, the three agree near zero. Like the column above, it is a comparison that the model "
        "never takes.",
        "",
        "| Device | " + " | ".join(f"{decade} decade{'s' if int(decade) > 1 else ''} (V/V)" for decade in decades)
        + " |",
        "|---|" + "---|" * len(decades),
    ]
    for row in rows:
        cells = [f"{value:.5f}" if isinstance(value, float) else f"not read ({value})"
                 for value in (row["dibl_decades"][decade] for decade in decades)]
        lines.append(f"| {row['name']} | " + " | ".join(cells) + " |")
    return lines


def plot_devices(result, folder):
    plt, folder = pyplot(folder)
    name = result["result"]
    rows = result["devices"]

    # Id-VG of every device
    figure, axes = plt.subplots(4, 4, figsize=(16, 14), sharex=True)
    for axis, row in zip(axes.flat, rows):
        for key, label in (("lin_coarse", "VD = 10 mV"), ("sat_coarse", "VD = VDD")):
            vg, current = row["curves"][key]
            axis.semilogy(vg, current, label=label)
        axis.axvline(row["vth0"], color="grey", linestyle=":")
        axis.set_title(row["name"], fontsize=9)
    axes[0, 0].legend(fontsize=8)
    figure.supxlabel("|VG| (V)")
    figure.supylabel("|Id| (A)")
    figure.tight_layout()
    figure.savefig(folder / f"devices_{name}_idvg.png", dpi=80)
    plt.close(figure)

    # r_c at each gate step
    figure, axis = plt.subplots(figsize=(8, 6))
    for row in rows:
        axis.plot(row["rc_steps"]["vg"], row["rc_steps"]["rc"], label=row["name"],
                  linestyle="-" if row["kind"] == "nfet" else "--")
    axis.axvline(result["fit"]["vg_ref"], color="grey", linestyle=":")
    axis.set_xlabel("|VG| (V)")
    axis.set_ylabel("r_c")
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(folder / f"devices_{name}_rc.png", dpi=80)
    plt.close(figure)
