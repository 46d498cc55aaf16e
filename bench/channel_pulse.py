import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from bench import channels


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR not set: run this script as the post of the channel bench", file=sys.stderr)
        return 1
    folder = pathlib.Path(folder)

    errors = {}
    try:
        for name in ("short", "long"):
            frequency, s21 = channels.read_s21(folder / f"s21_{name}.txt")
            time, source, response = channels.read_pulse(folder / f"pulse_{name}.txt")
            grid, expected = channels.pulse_from_s21(frequency, s21, time, source)
            errors[name] = channels.pulse_error_pct(grid, expected, time, response)
    except channels.ChannelDataError as error:
        print(f"channel pulse check failed: {error}", file=sys.stderr)
        return 1

    for name, error in errors.items():
        print(f"pulse_error_{name}_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
