"""Trim bench: the search against this sample's model, replayed on its transistors."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402

ROOM_VDD = 1.8
ROOM_TEMP = 27
AIM_DB = 30.0

# The tester's 2 mVpp tone reads above the small-signal gain, because each
# stage's feedback pair starts to limit first and the loop gain falls. The
# target is 30 dB plus half a step plus that expansion, both read at the
# codes the search ends on (4 to 8), as aim() prints it: 30.298, 30.296 and
# 30.302 dB at tt, ss_hot and ff_cold, nominal samples only (run with
# --samples 0), none of the samples that the trim rows judge.
TARGET_DB = 30.30
TIE_DB = 0.01


def run_search(folder, params):
    """chala_trim against the model with the tester's comparison, in Icarus."""
    found = blocks.run_icarus(folder, params,
                              ["model/chala_model.sv", "rtl/chala_trim.sv", "rtl/tb/chala_tester.sv",
                               "benches/trim_tb.sv"],
                              ["code", "comparisons", "model_gain_db", "model_small_db"],
                              [f"-Ptrim_tb.TARGET_DB={TARGET_DB}", f"-Ptrim_tb.TIE_DB={TIE_DB}"])
    if found["comparisons"] != 4:
        raise blocks.BlockError(f"the search took {found['comparisons']:g} comparisons, not 4")
    if not 0 <= found["code"] <= 15 or found["code"] != int(found["code"]):
        raise blocks.BlockError(f"the search ended on code {found['code']:g}")
    return int(found["code"]), found["model_gain_db"], found["model_small_db"]


def search(gains, target_db=TARGET_DB, tie_db=TIE_DB):
    """The code that the SAR picks on a table of tester readings, one a code."""
    if len(gains) != 16:
        raise blocks.BlockError(f"{len(gains)} codes in the sweep, expected 16")
    code = 0
    for bit in (8, 4, 2, 1):
        if not gains[code | bit] > target_db + tie_db:
            code |= bit
    return code


def nearest(gains, aim_db=AIM_DB):
    """The code whose gain lies nearest the aim, the lower one on a tie."""
    if len(gains) != 16:
        raise blocks.BlockError(f"{len(gains)} codes in the sweep, expected 16")
    return min(range(16), key=lambda code: (abs(gains[code] - aim_db), code))


def tester_readings(gains, code, expansion_db):
    """The tester's readings of a small-signal sweep, from the expansion at one code.

    The expansion goes as the square of the output amplitude.
    """
    return [gain + expansion_db * 10 ** ((gain - gains[code]) / 10) for gain in gains]


def aim(gains, code, expansion_db, boundaries=range(4, 8)):
    """The target that puts the search's threshold midway between neighbouring codes.

    The search keeps code k + 1 when its reading lies at or below the target,
    so the threshold falls midway between codes k and k + 1 when the target
    is 30 dB plus half the step plus the tester's expansion at code k + 1.
    It is averaged over the steps between the codes that searches end on.
    """
    readings = tester_readings(gains, code, expansion_db)
    targets = [AIM_DB + (gains[k + 1] - gains[k]) / 2 + readings[k + 1] - gains[k + 1]
               for k in boundaries]
    return sum(targets) / len(targets)


def law_error(params, gains, code, small_db):
    """Worst model minus transistor gain over the codes that the law was not fitted at."""
    legs = [params[f"IN_TAIL_LEG{leg}"] for leg in range(4)]
    tails = [blocks.trim_tail(other, params["IN_TAIL_BASE"], legs) for other in range(16)]
    model = [small_db + 20 * params["IN_ALPHA"] * math.log10(tail / tails[code]) for tail in tails]
    return max((model[other] - gains[other] for other in range(16) if other not in blocks.TRIM_CODES),
               key=abs)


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
    code, model_gain, model_small = run_search(room, params)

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

    # the same search on the transistors, read as the tester would
    best = nearest(room_gains)
    expansion = model_gain - model_small
    rule = search(tester_readings(room_gains, code, expansion))

    print(f"room_gain_db = {room_gains[code]:.4f}")
    print(f"room_error_db = {abs(room_gains[code] - AIM_DB):.4f}")
    print(f"gain_db = {sweep['corner_gain']:.4f}")
    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"code_distance = {abs(code - best)}")
    print(f"rule_code = {rule}")
    print(f"rule_distance = {abs(code - rule)}")
    print(f"model_error_db = {model_small - room_gains[code]:.4f}")
    print(f"law_error_db = {law_error(params, room_gains, code, model_small):.4f}")
    print(f"tester_expansion_db = {expansion:.4f}")
    print(f"target_db = {aim(room_gains, code, expansion):.4f}")


if __name__ == "__main__":
    try:
        main()
    except blocks.BlockError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
