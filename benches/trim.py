"""Trim bench: the search against this sample's model, replayed on its transistors."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402

ROOM_VDD = 1.8
ROOM_TEMP = 27
AIM_DB = 30.0


def run_search(folder, params):
    """chala_trim against the model with the tester's comparison, in Icarus."""
    found = blocks.run_icarus(folder, params,
                              ["model/chala_model.sv", "rtl/chala_trim.sv", "rtl/tb/chala_tester.sv",
                               "benches/trim_tb.sv"],
                              ["code", "comparisons", "model_gain_db"])
    if found["comparisons"] != 4:
        raise blocks.BlockError(f"the search took {found['comparisons']:g} comparisons, not 4")
    return int(found["code"]), found["model_gain_db"]


def main():
    folder = blocks.environment("SIGNOFF_DIR")
    header = blocks.environment("SIGNOFF_HEADER")
    netlist = blocks.environment("SIGNOFF_NETLIST")
    corner_vdd = float(blocks.environment("SIGNOFF_VDD"))
    corner_temp = float(blocks.environment("SIGNOFF_TEMP"))

    # this sample's model at 1.8 V and 27 C (design review R1)
    room = os.path.join(folder, "room")
    os.makedirs(room, exist_ok=True)
    params, transistors = blocks.extract(room, header, netlist, ROOM_VDD, ROOM_TEMP)
    code, model_gain = run_search(room, params)

    # the same sample replayed on transistors
    deck = blocks.write_deck(folder, "replay.sp", header, netlist,
                             {"trim_result": code, "corner_vdd": corner_vdd,
                              "corner_temp": corner_temp})
    text = blocks.run_ngspice(folder, deck, "replay.log")
    sweep = blocks.echoed(text, [f"room_gain_{k}" for k in range(16)] + ["corner_gain"])
    room_gains = [sweep[f"room_gain_{k}"] for k in range(16)]

    # Both sessions must see the same mismatch draw, or the search trimmed
    # another circuit than the one replayed.
    if abs(room_gains[8] - transistors["gain_db"]) > 0.01:
        raise blocks.BlockError(f"the replay's code 8 gives {room_gains[8]:.4f} dB against "
                                f"{transistors['gain_db']:.4f} dB in the block run")

    best = min(range(16), key=lambda k: abs(room_gains[k] - AIM_DB))
    print(f"room_gain_db = {room_gains[code]:.4f}")
    print(f"gain_db = {sweep['corner_gain']:.4f}")
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"code_distance = {abs(code - best)}")
    print(f"model_error_db = {model_gain - room_gains[code]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except blocks.BlockError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
