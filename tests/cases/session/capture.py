"""Saved ngspice outputs for the session tests"""

import sys
import tempfile
from pathlib import Path

import numpy as np

from ugra.kit.kit import open_kit
from ugra.measure.combinational import first_window, plan_point
from ugra.spice import session
from ugra.measure.benches import setup_cell
from ugra.spice.runs import TEMPERATURE, prepare_folder

HERE = Path(__file__).parent


def deck_text(setup, samples, edit=None):
    rendered = []
    for index, vector in samples:
        windows = {bench.index: first_window(setup.thresholds, bench.arc, bench.arc.points[0]) for bench in setup.benches}
        plan = plan_point(setup.thresholds, setup.benches, 0, windows, index)
        if edit:
            plan.measures = [edit(measure) for measure in plan.measures]
        rendered.append({"index": index, "parameters": list(zip(setup.parameters, vector)), "points": [plan]})
    return session.render(
        "combinational.sp", cell=setup.cell, job="capture", shard=0, model_library=setup.kit.model_library,
        corner="tt", derived=True, kit_cell="unused", temperature=TEMPERATURE, vdd=setup.thresholds.vdd,
        parameters=setup.parameters, benches=[{"index": b.index, "side": b.side, "nets": b.nets} for b in setup.benches],
        samples=rendered,
    )


def capture(setup, name, text):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        prepare_folder(setup, folder, True)
        deck = folder / "deck.sp"
        deck.write_text(text)
        output = session.run_deck(deck)
    (HERE / f"{name}.out").write_text(output)
    print(f"wrote {name}.out, {len(output.splitlines())} lines")


def main() -> int:
    setup = setup_cell(open_kit(), "sky130_fd_sc_hd__inv_1")
    zero = np.zeros(len(setup.parameters))
    shifted = zero.copy()
    shifted[2] = 1.0

    # Write two clean samples at grid point 0
    capture(setup, "inv1_two_samples", deck_text(setup, [(0, zero), (1, shifted)]))

    # Raise the trigger of the falling delay above the supply, so that it never happens
    def never(measure):
        return measure.replace("trig v(in0) val=0.9 rise=1", "trig v(in0) val=5 rise=1") if "_cf " in measure else measure
    capture(setup, "inv1_trig_never", deck_text(setup, [(0, zero)], never))

    # Alter a device that does not exist after the first sample
    text = deck_text(setup, [(0, zero), (1, shifted)])
    text = text.replace('echo "ugra sample 0 end"\n', 'echo "ugra sample 0 end"\nalter nosuchdevice 1\n')
    capture(setup, "inv1_bad_alter", text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
