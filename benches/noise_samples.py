import random
import sys
from pathlib import Path

SPACING = 0.9999e-9
COUNT = 7760
SEED = 1


def write(path, count=COUNT, seed=SEED):
    draw = random.Random(seed)
    pairs = [f"{index}, {draw.gauss(0.0, 1.0):.4f}" for index in range(count)]
    lines = [f"* written by benches/noise_samples.py: {count} unit Gaussian samples "
             f"{SPACING * 1e9:g} ns apart, seed {seed}",
             f"bunit unit 0 v = pwl(time / {SPACING:g},"]
    for start in range(0, count, 10):
        end = "," if start + 10 < count else ")"
        lines.append("+ " + ", ".join(pairs[start:start + 10]) + end)
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("noise_samples.spice"))
