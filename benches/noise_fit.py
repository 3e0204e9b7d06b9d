import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s*$")
NEEDED = ("sampled_mv",)


class FitError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FitError(f"{what} {text!r} is not finite")
    return value


def read(log):
    """The bench's figures, and its trials as (input in volts, decision 0 or 1)."""
    figures = {}
    trials = []
    for line in log.splitlines():
        if line.split()[:1] == ["trial"]:
            match = TRIAL.match(line)
            if not match:
                raise FitError(f"cannot read the trial line {line!r}")
            level = number(match[1], "trial input")
            decision = number(match[2], "trial decision")
            if decision not in (0, 1):
                raise FitError(f"trial decision {match[2]!r} is neither 0 nor 1")
            trials.append((level, int(decision)))
            continue
        match = FIGURE.match(line)
        if match and match[1] in NEEDED:
            figures[match[1]] = number(match[2], match[1])
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise FitError(f"the bench printed no {', '.join(missing)}")
    return figures, trials


def cumulative(value):
    return 0.5 * math.erfc(-value / math.sqrt(2))


def density(value):
    return math.exp(-value * value / 2) / math.sqrt(2 * math.pi)


def likelihood(trials, a, b, scale):
    total = 0.0
    for level, decision in trials:
        p = cumulative(a + b * level / scale)
        p = p if decision else 1 - p
        if p <= 0:
            return -math.inf
        total += math.log(p)
    return total


def fit(trials, iterations=200):
    """Probit fit of P(one) = Phi((x - trip) / sigma) by maximum likelihood.

    Returns the trip point and sigma, each with its standard error from the
    Fisher information, all in the unit of the inputs.
    """
    ones = sum(decision for _, decision in trials)
    if len(trials) < 3 or ones in (0, len(trials)):
        raise FitError(f"{len(trials)} trials with {ones} ones cannot be fitted")
    highest_zero = max(level for level, decision in trials if not decision)
    lowest_one = min(level for level, decision in trials if decision)
    if highest_zero < lowest_one:
        raise FitError("the decisions never overlap, so sigma has no finite fit")
    scale = max(abs(level) for level, _ in trials) or 1.0

    # Newton steps on P = Phi(a + b x), x in units of scale, whose log-likelihood
    # is concave, each step halved until the likelihood rises
    a, b = 0.0, 1.0
    current = likelihood(trials, a, b, scale)
    for _ in range(iterations):
        gradient = [0.0, 0.0]
        information = [[0.0, 0.0], [0.0, 0.0]]
        for level, decision in trials:
            x = level / scale
            eta = a + b * x
            p = min(max(cumulative(eta), 1e-300), 1 - 1e-16)
            slope = density(eta)
            weight = slope * slope / (p * (1 - p))
            residual = (decision - p) * slope / (p * (1 - p))
            for i, u in enumerate((1.0, x)):
                gradient[i] += residual * u
                for j, v in enumerate((1.0, x)):
                    information[i][j] += weight * u * v
        determinant = information[0][0] * information[1][1] - information[0][1] ** 2
        if not determinant > 0:
            raise FitError("the trials leave the fit undetermined")
        step_a = (information[1][1] * gradient[0] - information[0][1] * gradient[1]) / determinant
        step_b = (information[0][0] * gradient[1] - information[0][1] * gradient[0]) / determinant
        if abs(step_a) < 1e-8 * (1 + abs(a)) and abs(step_b) < 1e-8 * b:
            break

        # accept a step that loses no more than rounding near the top
        for _ in range(60):
            trial = likelihood(trials, a + step_a, b + step_b, scale)
            if trial >= current - 1e-12 * abs(current):
                break
            step_a, step_b = step_a / 2, step_b / 2
        a, b, current = a + step_a, b + step_b, trial
        if b <= 0 or b > 1e6:
            raise FitError("the decisions do not rise with the input, or never overlap")
    else:
        raise FitError(f"the fit did not converge in {iterations} steps")

    # variances of a and b, and their covariance, at the converged point
    variance_a = information[1][1] / determinant
    variance_b = information[0][0] / determinant
    covariance = -information[0][1] / determinant
    trip = -a / b * scale
    sigma = scale / b
    trip_variance = (variance_a - 2 * a / b * covariance + (a / b) ** 2 * variance_b) / b ** 2
    return trip, scale * math.sqrt(trip_variance), sigma, sigma * math.sqrt(variance_b) / b


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("noise_fit: error: give the run log, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures, trials = read(log.read_text())
        trip, trip_error, sigma, error = fit(trials)
    except OSError as problem:
        print(f"noise_fit: error: {log}: {problem.strerror}", file=sys.stderr)
        return 1
    except FitError as problem:
        print(f"noise_fit: error: {log}: {problem}", file=sys.stderr)
        return 1
    comparison_mv = 1000 * sigma
    sampled_mv = figures["sampled_mv"]
    noise_mv = math.hypot(sampled_mv, comparison_mv)
    print(f"comparisons = {len(trials)}")
    print(f"trip_mv = {1000 * trip:.6g}")
    print(f"trip_error_mv = {1000 * trip_error:.6g}")
    print(f"comparison_mv = {comparison_mv:.6g}")
    print(f"comparison_error_mv = {1000 * error:.6g}")
    print(f"noise_mv = {noise_mv:.6g}")
    print(f"noise_error_mv = {comparison_mv / noise_mv * 1000 * error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
