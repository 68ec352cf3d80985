import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import icarus  # noqa: E402
import macro_measure as measure  # noqa: E402
import model_table  # noqa: E402
import sa_noise  # noqa: E402
import sa_range  # noqa: E402
import sense_loop as loop  # noqa: E402

# code 8 is not a parameter of the model; its trip point shows how far the straight line between
# codes 0 and 16 holds
CODES = (0, 16, 31, 8)
# Own offsets, on top of the corner's systematic offset. The trim range is measured from zero
# input on an amplifier without mismatch, so it is the own offset that it must cover, and the
# outer two sit at the +-30 mV that the trim range must reach.
OWN_OFFSETS_MV = (-30.0, -8.0, 5.0, 30.0)
NOISE_SEED = 1


def table_part(env, trips, noise_uv):
    trip_at = dict(zip(CODES, trips))
    return {
        "corner": env.corner, "vdd_v": env.vdd, "temp_c": env.temp, "vref_v": env.vref,
        "trip_code0_mv": 1e3 * trip_at[0], "trip_code16_mv": 1e3 * trip_at[16], "trip_code31_mv": 1e3 * trip_at[31],
        "noise_uv": noise_uv,
    }


def line_error_mv(trips):
    """Trip point at code 8 less the model's straight line from code 0 to code 16, in mV."""
    trip_at = dict(zip(CODES, trips))
    return 1e3 * (trip_at[8] - (trip_at[0] + trip_at[16]) / 2)


def main():
    env = loop.Environment()

    # TRANSISTORS
    bench = sa_range.Bench(env, CODES)
    trips, _ = sa_range.trip_points(bench)
    noise_uv = sa_noise.run(env.folder / "noise", env.header, env.netlist)["total_noise_uv"]
    part = table_part(env, trips, noise_uv)
    model_table.write(env.folder / "trim_table.txt", part, f"trim part at {env.corner}",
                      model_table.CORNER + model_table.TRIM)

    # MODEL
    # The committed table of the corner gives the timing part, which the calibration does not use.
    values = model_table.merged(part, model_table.TRIM, model_table.committed(env.corner))
    table = env.folder / "model_trim_table.txt"
    model_table.write(table, values, f"committed {env.corner} table with the trim part of this run")
    parameters = {"TABLE": str(table), "VREF_V": env.vref, "NOISE_SEED": NOISE_SEED}
    parameters.update({f"OFFSET{amplifier}_MV": value for amplifier, value in enumerate(OWN_OFFSETS_MV)})
    text = icarus.simulate(env.folder, "model_trim", "model_trim_tb",
                           [icarus.ROOT / "bench" / "model_trim_tb.sv", *icarus.MODEL], parameters)

    figures = {
        "trip_code0_mv": part["trip_code0_mv"],
        "trip_code16_mv": part["trip_code16_mv"],
        "trip_code31_mv": part["trip_code31_mv"],
        "line_error_code8_mv": line_error_mv(trips),
        "noise_uv": noise_uv,
        "trim_range_mv": icarus.figure(text, "trim_range_mv"),
        "residual_mv": icarus.figure(text, "residual_mv"),
    }
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.SimulationError, measure.MeasureError, icarus.SimulationError, model_table.TableError,
            sa_noise.NoiseError, ValueError, OSError) as error:
        print(f"model_trim: {error}", file=sys.stderr)
        sys.exit(1)
