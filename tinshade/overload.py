"""Recovery from an input past full scale, and how far the array nodes leave the rails meanwhile."""

import sys

import numpy as np

from . import measure, post

FIRST_CODE = 2  # DVALID stays low for conversions 0 and 1
FIRST_DC = 12  # conversions 4 to 11 sample the overload
START = 425e-9  # beginning of conversion 2

# Loop reach plus DC limit: with the stored error within half an LSB_10, (1 - z^-1)^2 moves a
# code by at most 2 LSB_10, and the DC rows allow another 0.5% of full scale.
TOLERANCE = 2 * 2 * measure.HALF_LSB + 0.005 * measure.FULL_SCALE

PAIRS = [f"{pair}{side}{plate}" for pair in ("K2", "K1A", "K1B") for side in "PN" for plate in "IO"]
FE_GROUPS = ["E0", "E1", "E2", "E3", "E4", "E5", "E6", "G4", "G2", "G1", "R2", "D"]
BE_GROUPS = ["8", "4", "2", "1", "H"]
NODES = (["TP", "TN", "BP", "BN"] + PAIRS + [side + group for side in "PN" for group in FE_GROUPS]
         + [f"xbecdac.{side}B{group}" for side in "PN" for group in BE_GROUPS])


def recovery_conversions(codes, vin, tolerance=TOLERANCE, needed=8):
    """Conversions from the first with a DC input until every later code lies within tolerance of vin.

    codes start with the first conversion that samples the DC input again."""
    if len(codes) < needed:
        raise measure.MeasureError(f"only {len(codes)} codes after the overload, {needed} are needed")
    wrong = [index for index, code in enumerate(codes) if abs(code * measure.HALF_LSB - vin) > tolerance]
    return wrong[-1] + 1 if wrong else 0


def rail_excursion(waves, vdd):
    """How far the worst wave goes above vdd or below 0, and its index. 0 when all stay inside."""
    if not waves:
        raise measure.MeasureError("no node to check")
    beyond = [max(float(np.max(wave)) - vdd, -float(np.min(wave))) for wave in waves]
    worst = int(np.argmax(beyond))
    return max(beyond[worst], 0.0), worst


def main():
    vdd, vin = float(post.environment("vdd")), float(post.environment("vin"))
    time, (valid, *bits) = measure.read_wrdata(post.folder() / "overload_codes.txt", 12)
    codes = measure.codes_at_valid(time, valid, bits, vdd)
    after = codes[FIRST_DC - FIRST_CODE:]
    print("codes: " + " ".join(map(str, codes)))
    print(f"recovery_conversions = {recovery_conversions(after, vin)}")

    time, waves = measure.read_wrdata(post.folder() / "overload_nodes.txt", len(NODES))
    inside = time >= START
    if not np.any(inside):
        raise measure.MeasureError("the run ends before conversion 2")
    excursion, worst = rail_excursion([wave[inside] for wave in waves], vdd)
    print(f"worst node: {NODES[worst]}")
    print(f"excursion_v = {excursion:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"error: {error}")
