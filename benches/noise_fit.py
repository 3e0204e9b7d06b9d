import math
import os
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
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


def bit(text, what):
    value = number(text, what)
    if value not in (0, 1):
        raise FitError(f"{what} {text!r} is neither 0 nor 1")
    return int(value)


def read(log):
    """The bench's figures, and its trials as (input in volts, decision, previous decision)."""
    figures = {}
    trials = []
    for line in log.splitlines():
        if line.split()[:1] == ["trial"]:
            match = TRIAL.match(line)
            if not match:
                raise FitError(f"cannot read the trial line {line!r}")
            trials.append((number(match[1], "trial input"), bit(match[2], "trial decision"),
                           bit(match[3], "previous decision")))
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


def likelihood(trials, parameters, scale):
    a, b, c = parameters
    total = 0.0
    for level, decision, previous in trials:
        p = cumulative(a + b * level / scale + c * (2 * previous - 1))
        p = p if decision else 1 - p
        if p <= 0:
            return -math.inf
        total += math.log(p)
    return total


def solve(matrix, vector):
    """Solve a small symmetric positive definite system by Cholesky factors."""
    size = len(vector)
    lower = [[0.0] * size for _ in range(size)]
    for i in range(size):
        for j in range(i + 1):
            total = matrix[i][j] - sum(lower[i][k] * lower[j][k] for k in range(j))
            if i == j:
                if not total > 0:
                    raise FitError("the trials leave the fit undetermined")
                lower[i][i] = math.sqrt(total)
            else:
                lower[i][j] = total / lower[j][j]
    middle = [0.0] * size
    for i in range(size):
        middle[i] = (vector[i] - sum(lower[i][k] * middle[k] for k in range(i))) / lower[i][i]
    result = [0.0] * size
    for i in reversed(range(size)):
        result[i] = (middle[i] - sum(lower[k][i] * result[k] for k in range(i + 1, size))) / lower[i][i]
    return result


def covariance(matrix):
    size = len(matrix)
    columns = [solve(matrix, [float(i == j) for i in range(size)]) for j in range(size)]
    return [[columns[j][i] for j in range(size)] for i in range(size)]


def fit(trials, iterations=200):
    """Probit fit of P(one) = Phi((x - trip + pull (2 previous - 1)) / sigma) by maximum likelihood.

    A positive pull moves the trip point toward the previous decision. Returns a
    dictionary of trip, pull, sigma and spread, the root sum of squares of sigma
    and pull, each with its standard error from the Fisher information, all in
    the unit of the inputs.
    """
    # Each previous decision needs trials of both decisions, or its trip point has
    # no finite fit, and the decisions of at least one must overlap, or sigma has none.
    overlapping = 0
    for previous in (0, 1):
        group = [(level, decision) for level, decision, before in trials if before == previous]
        ones = sum(decision for _, decision in group)
        if ones in (0, len(group)):
            raise FitError(f"{len(group)} trials after a {previous} with {ones} ones cannot be fitted")
        highest_zero = max(level for level, decision in group if not decision)
        lowest_one = min(level for level, decision in group if decision)
        overlapping += highest_zero > lowest_one
    if not overlapping:
        raise FitError("the decisions never overlap, so sigma has no finite fit")
    scale = max(abs(level) for level, _, _ in trials) or 1.0

    # Newton steps on P = Phi(a + b x + c q), x in units of scale and q the previous
    # decision as -1 or 1, whose log-likelihood is concave, each step halved until
    # the likelihood rises
    parameters = [0.0, 1.0, 0.0]
    current = likelihood(trials, parameters, scale)
    for _ in range(iterations):
        gradient = [0.0] * 3
        information = [[0.0] * 3 for _ in range(3)]
        for level, decision, previous in trials:
            terms = (1.0, level / scale, 2.0 * previous - 1)
            eta = sum(value * term for value, term in zip(parameters, terms))
            p = min(max(cumulative(eta), 1e-300), 1 - 1e-16)
            slope = density(eta)
            weight = slope * slope / (p * (1 - p))
            residual = (decision - p) * slope / (p * (1 - p))
            for i in range(3):
                gradient[i] += residual * terms[i]
                for j in range(3):
                    information[i][j] += weight * terms[i] * terms[j]
        step = solve(information, gradient)
        if all(abs(change) < 1e-8 * (1 + abs(value)) for change, value in zip(step, parameters)):
            break

        # accept a step that loses no more than rounding near the top
        for _ in range(60):
            trial = likelihood(trials, [v + s for v, s in zip(parameters, step)], scale)
            if trial >= current - 1e-12 * abs(current):
                break
            step = [s / 2 for s in step]
        parameters = [v + s for v, s in zip(parameters, step)]
        current = trial
        if parameters[1] <= 0 or parameters[1] > 1e6:
            raise FitError("the decisions do not rise with the input, or never overlap")
    else:
        raise FitError(f"the fit did not converge in {iterations} steps")

    # each figure's gradient in (a, b, c) against the inverse information
    a, b, c = parameters
    inverse = covariance(information)
    spread = math.hypot(1, c) / b
    gradients = {
        "trip": (-1 / b, a / b ** 2, 0.0),
        "pull": (0.0, -c / b ** 2, 1 / b),
        "sigma": (0.0, -1 / b ** 2, 0.0),
        "spread": (0.0, -spread / b, c / (b * math.hypot(1, c))),
    }
    values = {"trip": -a / b, "pull": c / b, "sigma": 1 / b, "spread": spread}
    result = {}
    for name, derivative in gradients.items():
        variance = sum(derivative[i] * inverse[i][j] * derivative[j]
                       for i in range(3) for j in range(3))
        result[name] = scale * values[name]
        result[f"{name}_error"] = scale * math.sqrt(max(variance, 0.0))
    return result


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
        result = fit(trials)
    except OSError as problem:
        print(f"noise_fit: error: {log}: {problem.strerror}", file=sys.stderr)
        return 1
    except FitError as problem:
        print(f"noise_fit: error: {log}: {problem}", file=sys.stderr)
        return 1
    sampled_mv = figures["sampled_mv"]
    spread_mv = 1000 * result["spread"]
    noise_mv = math.hypot(sampled_mv, spread_mv)
    after = sum(previous for _, _, previous in trials)
    print(f"comparisons = {len(trials)}")
    print(f"after_one = {after}")
    print(f"after_zero = {len(trials) - after}")
    for name in ("trip", "pull"):
        print(f"{name}_mv = {1000 * result[name]:.6g}")
        print(f"{name}_error_mv = {1000 * result[name + '_error']:.6g}")
    print(f"comparison_mv = {1000 * result['sigma']:.6g}")
    print(f"comparison_error_mv = {1000 * result['sigma_error']:.6g}")
    print(f"spread_mv = {spread_mv:.6g}")
    print(f"spread_error_mv = {1000 * result['spread_error']:.6g}")
    print(f"noise_mv = {noise_mv:.6g}")
    print(f"noise_error_mv = {spread_mv / noise_mv * 1000 * result['spread_error']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
