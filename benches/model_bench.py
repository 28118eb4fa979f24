"""Statistical model at one corner from that corner's block runs, and the logic's wake on its bit-level form."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402

from model import blocks, link, statistical  # noqa: E402
from model.build import front_end_eye, measure_corner, parameters, sampling_phases  # noqa: E402
from model.defaults import BOOST_DEFAULT  # noqa: E402

RATES = ((2e9, False, "2g"), (1e9, True, "1g"), (2.5e9, False, "2g5"))
SEED = 1


def eyes(runs):
    """Eye width and height at 1e-12 of every boost code at both rates, and the noise at the sampler."""
    lines, found = [], {}
    for bit_rate, low_power, name in RATES:
        for boost in blocks.BOOSTS:
            eye = front_end_eye(runs.front_ends[(boost, low_power)], bit_rate)
            found[(name, boost)] = eye
            lines += [f"eye_width_{name}_ui_boost{boost} = {eye.width_ui():.4f}",
                      f"eye_height_{name}_mv_boost{boost} = {eye.height_mv():.2f}",
                      f"inner_eye_{name}_mv_boost{boost} = {eye.inner_height_mv:.2f}"]
    return lines, found


def default_lines(runs, found):
    """Figures of the rows, at each rate's default boost code; lp_mode forces code 0 at 1 Gb/s."""
    lines = []
    for bit_rate, low_power, name in RATES:
        boost = 0 if low_power else BOOST_DEFAULT[bit_rate]
        eye = found[(name, boost)]
        noise = link.noise_at_sampler(runs.front_ends[(boost, low_power)], bit_rate)
        lines += [f"eye_width_{name}_ui = {eye.width_ui():.4f}", f"eye_height_{name}_mv = {eye.height_mv():.2f}",
                  f"boost_{name} = {boost}", f"noise_{name}_mv_rms = {noise:.3f}"]
    lines.append(f"ctle_eye_mv = {found[('2g', BOOST_DEFAULT[2e9])].inner_height_mv:.2f}")
    return lines


def closed_eye(eye, boost):
    """Why a wake cannot be trained on this 2 Gb/s eye, or None where it is open at 1e-12.

    Training centres the delay on the eye, so on an eye closed at 1e-12 it has nothing to find, and
    the clock line and the wake deck that it would need are not run: at tt they took about 130 of
    the bench's 161 CPU s in the CI run of commit 09c162f.
    """
    width = eye.width_ui()
    if not width > 0:
        return f"wake not run: the 2 Gb/s eye at boost {boost} is closed at 1e-12 (width {width:.4f} UI)"
    return None


def wake_lines(environment, runs, folder, found):
    """Training and a wake of the real logic on the bit-level model at 2 Gb/s with the default boost.

    Training runs on a model without a wake run (build.TRAINING_SETTLE_NS), because the logic reads
    no decision before its settle wait has passed; the wake then takes the settle time of the wake
    deck run with the trained codes. found holds the eyes of eyes(), keyed by rate and boost.
    """
    try:
        import train
    except ImportError as error:
        return [], f"wake not run: the logic's training entry points are missing ({error})"
    boost = BOOST_DEFAULT[2e9]
    closed = closed_eye(found[("2g", boost)], boost)
    if closed:
        return [], closed
    # A failed clock path or logic run leaves wake_ns unprinted, so the row wake fails while the eye
    # rows, whose runs succeeded, keep their figures.
    try:
        phases = sampling_phases(environment["header"], environment["netlist"], folder / "clock_delay",
                                 environment["corner"], environment["vdd"], False, boost)
    except (RuntimeError, ValueError) as error:
        return [], f"wake not run, the clock path's sampling phases failed: {error}"
    slice_parameters = parameters(runs, 2e9, False, boost, phases)
    try:
        codes = train.train(slice_parameters, folder / "train", SEED)
    except RuntimeError as error:
        return [], f"wake failed: {error}"

    # a wake settles with the codes that idle held
    try:
        held_settle = blocks.run_wake(environment["header"], environment["netlist"], folder / "wake_held",
                                      environment["corner"], codes)
    except (ngspice.SimulationError, blocks.BlockError, ValueError) as error:
        return [], f"wake not run, the wake deck with the held codes failed: {error}"
    slice_parameters.settle_ns = held_settle
    try:
        wake_ns = train.wake(slice_parameters, codes, folder / "wake_logic", SEED)
    except RuntimeError as error:
        return [], f"wake failed: {error}"
    setting = codes["setting"]
    return [f"wake_ns = {wake_ns:.1f}", f"settle_held_ns = {held_settle:.1f}", f"trained_setting = {setting}",
            f"trained_ctle_offset = {codes['ctle_offset']}",
            f"trained_trim_even = {codes['trim_even']}", f"trained_trim_odd = {codes['trim_odd']}"], None


def main():
    try:
        environment = ngspice.environment()
        folder = Path(environment["folder"])
        # The wake deck runs once, after training, with the codes that idle holds (wake_lines).
        runs = measure_corner(environment["header"], environment["netlist"], folder, environment["corner"],
                              environment["vdd"], wake=False)
        lines = [f"ctle_step_mv = {runs.ctle_step_mv:.3f}", f"ctle_zero_code = {runs.ctle_zero_code:.3f}",
                 f"trim_step_mv = {runs.trim_step_mv:.3f}"]
        code_lines, found = eyes(runs)
        lines += default_lines(runs, found) + code_lines
        print("\n".join(lines), flush=True)
        extra, note = wake_lines(environment, runs, folder, found)
    except (ngspice.SimulationError, link.LinkError, statistical.EyeError, RuntimeError, ValueError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    if note:
        print(note, file=sys.stderr)
    print("\n".join(extra + [f"cpu_s = {ngspice.process_cpu_seconds():.0f}"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
