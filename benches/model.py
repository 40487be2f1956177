"""Model bench: block runs at the corner, the model against the transistors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402


def run_model(folder, params, step_ns=0.5):
    """The model bench in Icarus, and its three figures."""
    return blocks.run_icarus(folder, params, ["model/chala_model.sv", "benches/model_tb.sv"],
                             ["gain_db", "fh_mhz", "swing_mv", "gain_150k_db", "gain_1500k_db"],
                             [f"-Pmodel_tb.STEP_NS={step_ns}"])


def main():
    folder = blocks.environment("SIGNOFF_DIR")
    params, transistors = blocks.extract(folder, blocks.environment("SIGNOFF_HEADER"),
                                         blocks.environment("SIGNOFF_NETLIST"),
                                         float(blocks.environment("SIGNOFF_VDD")),
                                         float(blocks.environment("SIGNOFF_TEMP")))
    model = run_model(folder, params)

    print(f"fh_error_pct = {abs(model['fh_mhz'] / transistors['fh_mhz'] - 1) * 100:.4f}")
    # The gain is judged away from 450 kHz, where the offset loop's excess
    # poles and the high-pass gain are fitted.
    errors = {name: model[f"gain_{name}_db"] - transistors[f"gain_{name}_db"]
              for name in blocks.CHECK_FREQUENCIES}
    print(f"gain_error_db = {max(abs(error) for error in errors.values()):.4f}")
    for name, error in errors.items():
        print(f"gain_error_{name}_db = {error:.4f}")
    print(f"gain_error_450k_db = {model['gain_db'] - transistors['gain_db']:.4f}")
    print(f"model_fh_mhz = {model['fh_mhz']:.4f}")
    print(f"transistor_fh_mhz = {transistors['fh_mhz']:.4f}")
    print(f"model_gain_db = {model['gain_db']:.4f}")
    print(f"transistor_gain_db = {transistors['gain_db']:.4f}")
    print(f"model_swing_mv = {model['swing_mv']:.2f}")
    print(f"transistor_swing_mv = {transistors['swing_mv']:.2f}")
    stage1_pole = (params["S1_POLE1_HZ"] + params["S1_POLE2_HZ"] + params["S1_POLE3_HZ"]) / 3
    print(f"input_pole_ratio = {params['IN_POLE_HZ'] / stage1_pole:.4f}")
    print(f"stage1_loop_gain = {params['S1_FB_GAIN'] * params['S1_GAIN2'] * params['S1_GAIN3']:.4f}")
    print(f"stage2_loop_gain = {params['S2_FB_GAIN'] * params['S2_GAIN2'] * params['S2_GAIN3']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except blocks.BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
