"""Parameter screening"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.linalg import hadamard

KINDS = ("ofat2", "pb", "ofat1")
KEPT_KEYS = ("kept", "responses", "stamp")
UNION_RESPONSES = ("cell_rise", "cell_fall", "setup_rise", "setup_fall", "energy_rise", "energy_fall")
HOLD_RESPONSES = ("hold_rise", "hold_fall")
CONSTRAINT_RESPONSES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
RESPONSES = UNION_RESPONSES + HOLD_RESPONSES
UNIT_SCALES = {"s": 1.0, "ns": 1e9, "ps": 1e12, "fs": 1e15, "J": 1.0, "pJ": 1e12, "fJ": 1e15, "aJ": 1e18}

# Accept a running sum this far below the coverage, because rounding can leave a full sum just short of 1
COVERAGE_ROUNDING = 1e-12

# Shares must add up to one within this
SHARE_SUM_TOLERANCE = 1e-9

# Root-sum-square of the effects that a constraint list may leave out, in seconds per sigma
CONSTRAINT_LEFT_OUT = 0.25e-12

# A constraint list holds at least the two columns that the curved surface squares
CONSTRAINT_LEAST = 2


@dataclass(frozen=True)
class Design:
    """Screening runs in sigma units, row 0 nominal."""

    kind: str
    rows: np.ndarray

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"unknown screening design {self.kind!r}, expected one of {', '.join(KINDS)}")
        rows = np.array(self.rows, dtype=float)
        if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] < 1:
            raise ValueError(
                f"a screening design needs a nominal run, one more run and a parameter, got shape {rows.shape}"
            )
        if np.any(rows[0] != 0.0):
            raise ValueError("row 0 of a screening design must be the nominal run, all zeros")

        # Check the layout that effects() reads
        n = rows.shape[1]
        if self.kind == "ofat2" and not np.array_equal(rows, _ofat2_rows(n)):
            raise ValueError(f"an ofat2 design of {n} parameters must hold rows +1 then -1 for each parameter")
        if self.kind == "ofat1" and not np.array_equal(rows, _ofat1_rows(n)):
            raise ValueError(f"an ofat1 design of {n} parameters must hold one +1 row for each parameter")
        if self.kind == "pb":
            order = rows.shape[0] - 1
            columns = np.hstack([np.ones((order, 1)), rows[1:]])
            if not np.array_equal(np.abs(rows[1:]), np.ones_like(rows[1:])) or not np.array_equal(
                columns.T @ columns, order * np.eye(n + 1)
            ):
                raise ValueError("a pb design must hold balanced orthogonal columns of +1 and -1")
        rows.setflags(write=False)
        object.__setattr__(self, "rows", rows)

    @property
    def runs(self) -> int:
        return self.rows.shape[0]

    @property
    def parameter_count(self) -> int:
        return self.rows.shape[1]


@dataclass(frozen=True)
class Screening:
    """Effects, shares and kept parameters of every response."""

    names: list[str]
    kind: str
    runs: int
    coverage: float
    effects: dict[str, np.ndarray]
    shares: dict[str, np.ndarray]
    kept: dict[str, list[str]]
    union: list[str]
    constraints: dict[str, list[str]] = field(default_factory=dict)

    def reached(self, response: str) -> float:
        """Share of the response that its kept parameters explain."""
        index = {name: position for position, name in enumerate(self.names)}
        return float(sum(self.shares[response][index[name]] for name in self.kept[response]))

    def left_out(self, response: str) -> float:
        """Root-sum-square of the effects that a constraint list leaves out."""
        listed = set(self.constraints[response])
        values = [value for name, value in zip(self.names, self.effects[response]) if name not in listed]
        return float(np.sqrt(np.sum(np.square(values))))

    def strongest(self, response: str) -> tuple[str, float]:
        """Strongest parameter of a response and its effect per sigma."""
        name = strongest_parameter(dict(zip(self.names, map(float, self.effects[response]))))
        return name, float(self.effects[response][self.names.index(name)])


def _ofat2_rows(n: int) -> np.ndarray:
    rows = np.zeros((2 * n + 1, n))
    for j in range(n):
        rows[1 + 2 * j, j] = 1.0
        rows[2 + 2 * j, j] = -1.0
    return rows


def _ofat1_rows(n: int) -> np.ndarray:
    return np.vstack([np.zeros((1, n)), np.eye(n)])


def _is_prime(value: int) -> bool:
    if value < 2:
        return False
    divisor = 2
    while divisor * divisor <= value:
        if value % divisor == 0:
            return False
        divisor += 1
    return True


def _is_power_of_two(value: int) -> bool:
    return value >= 1 and value & (value - 1) == 0


def _construction(order: int) -> str | None:
    """Name of the construction that gives a Hadamard matrix of this order, or None."""
    if order >= 2 and _is_power_of_two(order):
        return "sylvester"
    if _is_prime(order - 1) and (order - 1) % 4 == 3:
        return "paley1"
    if order % 2 == 0 and _is_prime(order // 2 - 1) and (order // 2 - 1) % 4 == 1:
        return "paley2"
    if order % 2 == 0 and _construction(order // 2):
        return "doubled"
    return None


def plackett_burman_orders(largest: int) -> list[int]:
    """Run counts up to largest that the Sylvester, Paley I, Paley II and doubling constructions give."""
    return [order for order in range(2, largest + 1) if _construction(order)]


def _paley(prime: int) -> np.ndarray:
    # Build the Jacobsthal matrix from the quadratic residues
    jacobsthal = _jacobsthal(prime)

    # Border it and add the identity
    order = prime + 1
    matrix = np.zeros((order, order), dtype=int)
    matrix[0, 1:] = 1
    matrix[1:, 0] = -1
    matrix[1:, 1:] = jacobsthal
    matrix += np.eye(order, dtype=int)

    # Flip rows so that the first column is all ones
    return matrix * matrix[:, :1]


def _jacobsthal(prime: int) -> np.ndarray:
    residues = {(value * value) % prime for value in range(1, prime)}
    character = np.array([0] + [1 if value in residues else -1 for value in range(1, prime)])
    offsets = (np.arange(prime)[None, :] - np.arange(prime)[:, None]) % prime
    return character[offsets]


def _paley2(prime: int) -> np.ndarray:
    # Build the symmetric conference matrix and expand each entry to a 2 x 2 block
    conference = np.zeros((prime + 1, prime + 1), dtype=int)
    conference[0, 1:] = 1
    conference[1:, 0] = 1
    conference[1:, 1:] = _jacobsthal(prime)
    return (np.kron(conference, np.array([[1, -1], [-1, -1]]))
            + np.kron(np.eye(prime + 1, dtype=int), np.array([[1, 1], [1, -1]])))


def _normalised(matrix: np.ndarray) -> np.ndarray:
    # Flip columns, then rows, so that the first row and column are all ones
    matrix = matrix * matrix[:1, :]
    return matrix * matrix[:, :1]


def hadamard_matrix(order: int) -> np.ndarray:
    """Normalised Hadamard matrix (first row and column all ones) of an available order."""
    construction = _construction(order)
    if construction == "sylvester":
        return hadamard(order).astype(int)
    if construction == "paley1":
        return _paley(order - 1)
    if construction == "paley2":
        return _normalised(_paley2(order // 2 - 1))
    if construction == "doubled":
        half = hadamard_matrix(order // 2)
        return _normalised(np.block([[half, half], [half, -half]]))
    raise ValueError(
        f"no Hadamard construction for order {order}, expected a power of two, q + 1 for a prime q = 3 mod 4, "
        f"2(q + 1) for a prime q = 1 mod 4, or twice an available order"
    )


def screening_design(parameter_count: int, budget: int, seed: int | None = None) -> Design:
    """Largest screening design that fits the budget, nominal run first.

    With a seed, a Plackett-Burman design gives each parameter a column drawn from the seed, not the first ones.
    """
    n = parameter_count
    if int(n) != n or n < 1:
        raise ValueError(f"parameter count must be a positive integer, got {parameter_count}")
    if int(budget) != budget:
        raise ValueError(f"screening budget must be a whole number of runs, got {budget}")
    if budget < n + 1:
        raise ValueError(
            f"a screening budget of {budget} runs is too small for {n} parameters, the least budget is {n + 1}"
        )
    n = int(n)
    budget = int(budget)

    # Both sides of every parameter
    if 2 * n + 1 <= budget:
        return Design("ofat2", _ofat2_rows(n))

    # Plackett-Burman of the largest order that fits
    orders = [order for order in plackett_burman_orders(budget - 1) if order >= n + 1]
    if orders:
        order = orders[-1]
        columns = np.arange(1, n + 1)
        if seed is not None:
            columns = 1 + np.random.Generator(np.random.PCG64(seed)).permutation(order - 1)[:n]
        rows = np.zeros((order + 1, n))
        rows[1:] = hadamard_matrix(order)[:, columns]
        return Design("pb", rows)

    # One side of every parameter
    return Design("ofat1", _ofat1_rows(n))


def effects(design: Design, responses: np.ndarray) -> np.ndarray:
    """Linear effect per sigma of every parameter on one response, from its values in run order."""
    values = np.asarray(responses, dtype=float)
    if values.shape != (design.runs,):
        raise ValueError(
            f"a {design.kind} design of {design.runs} runs needs {design.runs} response values, "
            f"got shape {values.shape}"
        )
    failed = np.flatnonzero(~np.isfinite(values))
    if failed.size:
        listed = ", ".join(f"{index} ({values[index]})" for index in failed)
        verb = "runs {} are" if failed.size > 1 else "run {} is"
        raise ValueError(f"{verb.format(listed)} not finite, and a failed run cannot be screened")

    if design.kind == "ofat2":
        return (values[1::2] - values[2::2]) / 2.0
    if design.kind == "ofat1":
        return values[1:] - values[0]

    # Average over the design runs only, without the nominal
    order = design.runs - 1
    return design.rows[1:].T @ values[1:] / order


def shares(effects: np.ndarray) -> np.ndarray:
    """Squared effects over their own total."""
    values = np.asarray(effects, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"effects must be one value per parameter, got shape {values.shape}")
    squares = values * values
    total = squares.sum()
    if not np.isfinite(total) or total == 0.0:
        raise ValueError(f"the squared effects total {total}, so no share can be formed")
    return squares / total


def kept(shares: np.ndarray, coverage: float = 0.99) -> list[int]:
    """Fewest parameter indices, strongest first, whose shares reach the coverage."""
    if not 0.0 < coverage <= 1.0:
        raise ValueError(f"coverage must lie in (0, 1], got {coverage}")
    values = np.asarray(shares, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"shares must be one value per parameter, got shape {values.shape}")
    if not np.isfinite(values).all() or (values < 0.0).any():
        raise ValueError("shares must be finite and not negative")
    if abs(values.sum() - 1.0) > SHARE_SUM_TOLERANCE:
        raise ValueError(f"shares must add up to 1, got {values.sum()}")

    # Rank by share, lower index first on a tie
    order = np.lexsort((np.arange(values.size), -values))
    running = np.cumsum(values[order])
    count = int(np.searchsorted(running, coverage - COVERAGE_ROUNDING)) + 1
    return [int(index) for index in order[:min(count, values.size)]]


def constraint_list(effects: np.ndarray, limit: float = CONSTRAINT_LEFT_OUT) -> list[int]:
    """Parameter indices, strongest first, until the effects left out have a root-sum-square within the limit."""
    values = np.asarray(effects, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"effects must be one value per parameter, got shape {values.shape}")
    if not np.isfinite(values).all():
        raise ValueError("effects must be finite")
    if not limit > 0.0:
        raise ValueError(f"the left-out limit must be positive, got {limit}")

    # Rank by size, lower index first on a tie
    order = np.lexsort((np.arange(values.size), -np.abs(values)))
    for count in range(min(CONSTRAINT_LEAST, values.size), values.size + 1):
        left = float(np.sqrt(np.sum(np.square(values[order[count:]]))))
        if left <= limit:
            break
    return [int(index) for index in order[:count]]


def screen(
    names: list[str], design: Design, responses: dict[str, np.ndarray], coverage: float = 0.99
) -> Screening:
    """Effects, shares and kept parameters of every response, and the union of the kept sets."""
    names = list(names)
    if len(names) != design.parameter_count or len(set(names)) != len(names):
        raise ValueError(
            f"{len(names)} parameter names do not name the {design.parameter_count} distinct columns of the design"
        )
    if not responses:
        raise ValueError("no response to screen")
    unknown = [response for response in responses if response not in RESPONSES]
    if unknown:
        raise ValueError(f"unknown responses {', '.join(unknown)}, expected some of {', '.join(RESPONSES)}")

    # Screen each response on its own
    effect_table, share_table, kept_table, constraint_table = {}, {}, {}, {}
    for response, values in responses.items():
        try:
            effect_table[response] = effects(design, values)
            share_table[response] = shares(effect_table[response])
            kept_table[response] = [names[index] for index in kept(share_table[response], coverage)]
            if response in CONSTRAINT_RESPONSES:
                constraint_table[response] = [names[index] for index in constraint_list(effect_table[response])]
        except ValueError as error:
            raise ValueError(f"response {response}: {error}") from error

    # Keep the union in parameter order, without hold
    union = union_of(names, kept_table)
    if not union:
        raise ValueError(f"no response of {', '.join(UNION_RESPONSES)} was screened, so the kept union is empty")
    return Screening(names, design.kind, design.runs, coverage, effect_table, share_table, kept_table, union,
                     constraint_table)


def union_of(names: list[str], kept_table: dict[str, list[str]]) -> list[str]:
    """Union of the clock-to-output, setup and energy lists, in parameter order."""
    chosen = {name for response, listed in kept_table.items() if response in UNION_RESPONSES for name in listed}
    return [name for name in names if name in chosen]


def _significant(value: float) -> str:
    if value == 0.0:
        return "0"
    text = f"{value:#.3g}"
    return text[:-1] if text.endswith(".") else text


def _design_sentence(screening: Screening, spent: int, budget: int) -> str:
    n = len(screening.names)
    if screening.kind == "pb":
        design = f"a Plackett-Burman design of {screening.runs - 1} runs"
    elif screening.kind == "ofat2":
        design = f"one factor at a time at +1 and -1 sigma ({screening.runs - 1} runs)"
    else:
        design = f"one factor at a time at +1 sigma ({screening.runs - 1} runs)"
    return (
        f"The {n} parameters were screened with {design} and a nominal run, "
        f"and {spent} runs of the budget of {budget} were spent. "
        "Each parameter is a standard normal variable in sigma units, "
        "and the nominal run holds every parameter at zero."
    )


def write_report(
    path: Path,
    screening: Screening,
    *,
    cell: str,
    command: str,
    seed: int,
    spent: int,
    budget: int,
    units: dict[str, str],
    not_exposed: list[tuple[str, str]],
    paper: tuple[int, int] = (25, 211),
    conditions: str = "",
    nominal: dict[str, float] | None = None,
) -> None:
    """Markdown screening report, the same text for the same inputs."""
    responses = list(screening.effects)
    for response in responses:
        if response not in units:
            raise ValueError(f"no unit given for response {response}")
        if units[response] not in UNIT_SCALES:
            raise ValueError(
                f"unknown unit {units[response]!r} of response {response}, expected one of {', '.join(UNIT_SCALES)}"
            )
    coverage = f"{100.0 * screening.coverage:g}"
    n = len(screening.names)

    # Opening and design
    lines = [
        f"Generated by `{command}` with seed {seed}. "
        "`ugra screen` writes this file again on every run, so do not edit it.",
        "",
        f"# Parameter screening of {cell}",
        "",
        "## Design",
        "",
        _design_sentence(screening, spent, budget),
        "",
    ]
    if conditions:
        lines += [conditions, ""]

    # Share table
    lines += [
        "## Effects",
        "",
        "Each entry is the parameter's share of the response's squared effects, in percent. "
        "A star marks a parameter that is kept for that response, and the last column marks the union "
        "of the clock-to-output, setup and energy lists.",
        "",
        "| Parameter | " + " | ".join(responses) + " | Kept |",
        "|---" * (len(responses) + 2) + "|",
    ]
    for position, name in enumerate(screening.names):
        cells = []
        for response in responses:
            text = _significant(100.0 * float(screening.shares[response][position]))
            cells.append(f"{text} *" if name in screening.kept[response] else text)
        mark = "yes" if name in screening.union else ""
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {mark} |")
    lines.append("")

    # Per-response summary
    lines += [
        "## Kept parameters",
        "",
        f"Each response keeps the fewest parameters that explain {coverage}% of its own squared effects, "
        "strongest first. "
        "The effect is the change per sigma of the response's strongest parameter.",
        "",
        "| Response | Nominal | Kept | Coverage (%) | Strongest | Effect per sigma | Kept, strongest first |",
        "|---|---|---|---|---|---|---|",
    ]
    for response in responses:
        unit = units[response]
        name, effect = screening.strongest(response)
        reached = _significant(100.0 * screening.reached(response))
        effect_text = f"{_significant(effect * UNIT_SCALES[unit])} {unit}"
        value = (nominal or {}).get(response)
        nominal_text = f"{_significant(value * UNIT_SCALES[unit])} {unit}" if value is not None else ""
        listed = ", ".join(screening.kept[response])
        count = len(screening.kept[response])
        lines.append(f"| {response} | {nominal_text} | {count} | {reached} | {name} | {effect_text} | {listed} |")
    lines += [
        "",
        f"Screening kept {len(screening.union)} of {n} parameters, "
        f"and the response-surface paper kept {paper[0]} of {paper[1]}. "
        f"The union of the clock-to-output, setup and energy sets is {', '.join(screening.union)}. "
        "The Monte Carlo and the fits of the clock to output vary this union. "
        "Hold's own sets are listed for reference and do not enter it.",
        "",
    ]

    # Constraint lists
    if screening.constraints:
        limit = UNIT_SCALES["ps"] * CONSTRAINT_LEFT_OUT
        lines += [
            "## Constraint lists",
            "",
            "Each setup and hold surface is fitted over a list of its own. "
            "The list takes the response's parameters strongest first, by the size of their effects, "
            f"until the root-sum-square of the effects left out is at most {limit:g} ps per sigma, "
            f"and it holds at least {CONSTRAINT_LEAST} parameters.",
            "",
            "| Response | Kept | Left out per sigma | Kept, strongest first |",
            "|---|---|---|---|",
        ]
        for response, listed in screening.constraints.items():
            unit = units[response]
            left = f"{_significant(screening.left_out(response) * UNIT_SCALES[unit])} {unit}"
            lines.append(f"| {response} | {len(listed)} | {left} | {', '.join(listed)} |")
        lines.append("")

    # Terms left out of the decks
    lines += ["## Terms not exposed", ""]
    if not_exposed:
        lines += [
            "These statistical terms of the kit are not exposed as deck parameters.",
            "",
            "| Kit term | Reason |",
            "|---|---|",
        ]
        lines += [f"| {term} | {reason} |" for term, reason in not_exposed]
    else:
        lines.append("Every statistical term of the kit is exposed.")
    lines.append("")

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def save_kept(path: Path, screening: Screening, stamp: dict) -> None:
    """Kept parameters of every response and their union, with the run's stamp."""
    effects = {response: dict(zip(screening.names, map(float, values))) for response, values in screening.effects.items()}
    data = {"kept": screening.union, "responses": screening.kept, "constraints": screening.constraints,
            "effects": effects, "stamp": stamp}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def load_kept(path: Path) -> tuple[list[str], dict]:
    """Union of kept parameters and the stamp of a saved screening."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a kept-parameter file: {error}") from error

    # Check keys and types
    if not isinstance(data, dict):
        raise ValueError(f"{path} is not a kept-parameter file: it holds no object")
    missing = [key for key in KEPT_KEYS if key not in data]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    union, responses, stamp = data["kept"], data["responses"], data["stamp"]
    if not isinstance(union, list) or not union or not all(isinstance(name, str) for name in union):
        raise ValueError(f"{path}: kept must be a list of parameter names")
    if len(set(union)) != len(union):
        raise ValueError(f"{path}: kept names a parameter twice")
    if not isinstance(responses, dict) or not responses or not all(
        isinstance(listed, list) and listed and all(isinstance(name, str) for name in listed)
        for listed in responses.values()
    ):
        raise ValueError(f"{path}: responses must map each response to a list of parameter names")
    if not isinstance(stamp, dict):
        raise ValueError(f"{path}: stamp must be an object")
    unknown = [response for response in responses if response not in RESPONSES]
    if unknown:
        raise ValueError(f"{path}: unknown responses {', '.join(unknown)}")

    # The union must match the clock-to-output, setup and energy sets
    chosen = {name for response, listed in responses.items() if response in UNION_RESPONSES for name in listed}
    if chosen != set(union):
        raise ValueError(f"{path}: kept does not match the union of the {', '.join(UNION_RESPONSES)} sets")
    return union, stamp


def load_constraint_lists(path: Path) -> dict[str, list[str]]:
    """Parameter list of every setup and hold response, strongest first, from a saved screening."""
    path = Path(path)
    effects = load_effects(path)
    data = json.loads(path.read_text())

    # Check the key and its shape
    if "constraints" not in data:
        raise ValueError(f"{path} lacks constraints: run `ugra screen` again")
    constraints = data["constraints"]
    if not isinstance(constraints, dict):
        raise ValueError(f"{path}: constraints must map each setup and hold response to a list of parameter names")
    unknown = [response for response in constraints if response not in CONSTRAINT_RESPONSES]
    if unknown:
        raise ValueError(f"{path}: constraints hold unknown responses {', '.join(map(str, unknown))}, "
                         f"expected {', '.join(CONSTRAINT_RESPONSES)}")
    missing = [response for response in CONSTRAINT_RESPONSES if response not in constraints]
    if missing:
        raise ValueError(f"{path}: constraints lack {', '.join(missing)}")

    # Check each list against its response's effects
    lists = {}
    for response in CONSTRAINT_RESPONSES:
        listed = constraints[response]
        if not isinstance(listed, list) or not listed or not all(isinstance(name, str) for name in listed):
            raise ValueError(f"{path}: the constraint list of {response} must be a non-empty list of parameter names")
        if len(set(listed)) != len(listed):
            raise ValueError(f"{path}: the constraint list of {response} names a parameter twice")
        if response not in effects:
            raise ValueError(f"{path}: the constraint list of {response} has no effects beside it")
        foreign = [name for name in listed if name not in effects[response]]
        if foreign:
            raise ValueError(f"{path}: the constraint list of {response} names {', '.join(foreign)}, "
                             f"which are not among its effects' parameters")
        names = list(effects[response])
        expected = [names[index] for index in constraint_list(np.array(list(effects[response].values())))]
        if listed != expected:
            raise ValueError(f"{path}: the constraint list of {response} is not the one that its effects give "
                             f"({', '.join(expected)})")
        lists[response] = listed
    return lists


def load_effects(path: Path) -> dict[str, dict[str, float]]:
    """Effect per sigma of every parameter on every response, from a saved screening."""
    path = Path(path)
    load_kept(path)
    effects = json.loads(path.read_text()).get("effects")
    if not isinstance(effects, dict) or not effects:
        raise ValueError(f"{path} holds no effects")
    for response, values in effects.items():
        if not isinstance(values, dict) or not values or not all(
                isinstance(value, (int, float)) and np.isfinite(value) for value in values.values()):
            raise ValueError(f"{path}: the effects of {response} are not finite numbers by parameter")
    return effects


# Screened effect against a one-factor run, as a share of the one-factor effect
EFFECT_LIMIT = 0.10


@dataclass(frozen=True)
class EffectCheck:
    response: str
    parameter: str
    screened: float
    direct: float
    error: float
    limit: float
    passed: bool
    reason: str

    def line(self) -> str:
        verdict = "pass" if self.passed else f"FAIL ({self.reason})"
        return (f"{self.response}: {self.parameter} screened {self.screened:.4g}, one factor {self.direct:.4g} "
                f"per sigma, error {self.error:.2%} against {self.limit:.0%}: {verdict}")


def strongest_parameter(effects: dict[str, float]) -> str:
    """Parameter of the largest absolute effect; the first one listed wins a tie."""
    if not effects:
        raise ValueError("no effects to pick from")
    best = None
    for name, value in effects.items():
        if best is None or abs(value) > abs(effects[best]):
            best = name
    return best


def compare_effects(screened: dict[str, dict[str, float]], direct: dict[str, dict[str, float]],
                    limit: float = EFFECT_LIMIT) -> list[EffectCheck]:
    """Each response's strongest screened effect against a one-factor central difference."""
    checks = []
    for response, effects in screened.items():
        name = strongest_parameter(effects)
        value = direct.get(response, {}).get(name, float("nan"))
        if not np.isfinite(value) or value == 0.0:
            checks.append(EffectCheck(response, name, effects[name], value, float("nan"), limit, False,
                                      f"one-factor effect {value} is not finite and non-zero"))
            continue
        error = abs(effects[name] - value) / abs(value)
        passed = error <= limit
        checks.append(EffectCheck(response, name, effects[name], value, error, limit, passed,
                                  "" if passed else f"error above {limit:.0%}"))
    return checks
