#!/usr/bin/env python3
"""The model's tuned corner for one mismatch sample: the sample's core and resistor decks, the rest nominal."""

import frontend
import model


def main():
    corner = frontend.Corner()
    image = model.compile_model(corner.folder)

    # NOMINAL FIGURES OF THE CORNER
    plain = model.nominal(corner)
    nominal_core = model.core_figures(plain, "nominal_core", caps_only=True)
    nominal_resistors = model.resistor_figures(plain, "nominal_resistors")
    opamp = model.opamp_figures(plain, "opamp")

    # THE SAMPLE'S DRAW
    core = model.core_figures(corner, "core")
    resistors = model.resistor_figures(corner, "resistors")

    # the mm_ok=0 segments of a drawn header read 0.1 % off the plain corner's, so the factor takes the plain deck
    nominal = model.parameters(dict(nominal_core, offset_mv=0.0), nominal_resistors, opamp)
    params = model.parameters(core, resistors, opamp, drawn=True)
    params["k_filter"] = model.filter_factor(plain, image, nominal)
    result = model.wake(image, corner.folder, params)
    code = int(result["code"])

    ratio = model.bank_at(*model.bank(core, "cm"), code) / model.bank_at(*model.bank(core, "cs"), code)
    nominal_ratio = model.bank_at(*model.bank(nominal_core, "cm"), code) / \
        model.bank_at(*model.bank(nominal_core, "cs"), code)

    (corner.folder / "mismatch.csv").write_text(f"sample,code,fc_khz\n{corner.seed},{code},{result['fc_khz']:.4f}\n")
    print(f"code = {code}")
    print(f"offset_mv = {core['offset_mv']:.5g}")
    print(f"ramp_error_pct = {core['ramp_error_pct']:.5g}")
    print(f"bank_ratio_pct = {(ratio / nominal_ratio - 1) * 100:.5g}")
    print(f"rn_r1_pct = {resistors['rn_r1_pct']:.5g}")
    for name in model.BANK_FIGURES:
        print(f"{name} = {core[name]:.5g}")
    print(f"k_filter = {params['k_filter']:.5f}")
    print(f"fc_khz = {result['fc_khz']:.4f}")


if __name__ == "__main__":
    frontend.bench_main("mismatch", main)
