"""Screening design and statistics tests"""

import json

import numpy as np
import pytest

from ugra.stats import screen

# Sylvester orders and q + 1 for the primes q = 3 mod 4, up to 128
# Orders of the Sylvester, Paley I, Paley II and doubling constructions, listed apart from the code
ORDERS = [2, 4, 8, 12, 16, 20, 24, 28, 32, 36, 40, 44, 48, 56, 60, 64, 68, 72, 76, 80, 84, 88, 96, 104, 108, 112,
          120, 124, 128]
RESPONSES = ("cell_rise", "cell_fall", "setup_rise", "setup_fall", "hold_rise", "hold_fall", "energy_rise",
             "energy_fall")
UNITS = {"cell_rise": "ps", "cell_fall": "ps", "setup_rise": "ps", "setup_fall": "ps", "hold_rise": "ps",
         "hold_fall": "ps", "energy_rise": "fJ", "energy_fall": "fJ"}
NOT_EXPOSED = [("sky130_fd_pr__nfet_01v8 junction capacitance", "relative GAUSS term on a zero nominal"),
               ("sky130_fd_pr__pfet_01v8_hvt nldd", "relative GAUSS term on a zero nominal")]


def expected_kind(n: int, budget: int) -> tuple[str, int]:
    if 2 * n + 1 <= budget:
        return "ofat2", 2 * n + 1
    fitting = [order for order in ORDERS if n + 1 <= order <= budget - 1]
    if fitting:
        return "pb", fitting[-1] + 1
    return "ofat1", n + 1


def linear_responses(design: screen.Design, constant: float, slopes: np.ndarray) -> np.ndarray:
    return constant + design.rows @ slopes


def example_screening(n: int = 6, budget: int = 12) -> screen.Screening:
    names = [f"m_{index}_vth" for index in range(n)]
    design = screen.screening_design(n, budget)
    generator = np.random.Generator(np.random.PCG64(7))
    responses = {}
    for position, response in enumerate(RESPONSES):
        slopes = generator.normal(size=n) * np.where(generator.random(n) < 0.5, 1.0, 0.01)
        scale = 1e-15 if response.startswith("energy") else 1e-12
        responses[response] = linear_responses(design, 100.0 * scale, slopes * scale * (position + 1))
    return screen.screen(names, design, responses)


# Budget ladder
@pytest.mark.parametrize("n", [1, 2, 3, 5, 7, 10, 11, 19, 34, 47])
def test_budget_ladder(n):
    for budget in range(n + 1, 2 * n + 3):
        design = screen.screening_design(n, budget)
        kind, runs = expected_kind(n, budget)
        assert (design.kind, design.runs) == (kind, runs), f"n {n} budget {budget}"
        assert design.rows.shape == (runs, n)
        assert design.runs <= budget
        assert not design.rows[0].any()
        assert set(np.unique(design.rows[1:])) <= {-1.0, 0.0, 1.0}
    print(f"{n} parameters: budget {2 * n + 1} {screen.screening_design(n, 2 * n + 1).kind}, "
          f"{2 * n} {screen.screening_design(n, 2 * n).kind}, {n + 1} {screen.screening_design(n, n + 1).kind}")

    # Rungs of the ladder by name
    assert screen.screening_design(n, 2 * n + 1).kind == "ofat2"
    assert screen.screening_design(n, n + 1).kind == "ofat1"
    with pytest.raises(ValueError, match=rf"budget of {n} runs .* {n} parameters, the least budget is {n + 1}"):
        screen.screening_design(n, n)


def test_budget_ladder_named_cases():
    cases = [(34, 60, "pb", 57), (34, 59, "pb", 57), (34, 56, "pb", 49), (34, 69, "ofat2", 69), (34, 68, "pb", 65), (34, 48, "pb", 45),
             (34, 36, "ofat1", 35), (34, 35, "ofat1", 35), (11, 13, "pb", 13), (11, 12, "ofat1", 12),
             (3, 6, "pb", 5), (1, 2, "ofat1", 2), (1, 3, "ofat2", 3)]
    for n, budget, kind, runs in cases:
        design = screen.screening_design(n, budget)
        print(f"{n} parameters, budget {budget}: {design.kind} of {design.runs} runs")
        assert (design.kind, design.runs) == (kind, runs)


@pytest.mark.parametrize("n, budget", [(0, 5), (3, 2.5), (34, 34), (34, -1)])
def test_design_refuses(n, budget):
    print(f"design refuses {n} parameters with budget {budget}")
    with pytest.raises(ValueError):
        screen.screening_design(n, budget)


def test_design_refuses_a_wrong_layout():
    pb = screen.screening_design(6, 12).rows.copy()
    ofat2 = screen.screening_design(3, 7).rows
    ofat1 = screen.screening_design(3, 4).rows
    bad_pb = pb.copy()
    bad_pb[3, 2] *= -1
    cases = [("ofat2", ofat2[[0, 2, 1, 4, 3, 6, 5]], "ofat2"), ("ofat1", -ofat1, "ofat1"),
             ("pb", bad_pb, "orthogonal"), ("pb", ofat1, "orthogonal"), ("ofat2", ofat2[1:], "row 0"),
             ("lhs", ofat1, "unknown screening design"), ("pb", pb[0], "shape")]
    for kind, rows, words in cases:
        with pytest.raises(ValueError, match=words):
            screen.Design(kind, rows)
    print("designs with a wrong layout are refused")


def test_plackett_burman_orders_and_orthogonality():
    orders = screen.plackett_burman_orders(64)
    print(f"orders up to 64: {orders}")
    assert orders == [order for order in ORDERS if order <= 64]
    for order in orders:
        matrix = screen.hadamard_matrix(order)
        assert (matrix[:, 0] == 1).all() and (matrix[0] == 1).all()
        assert np.array_equal(matrix.T @ matrix, order * np.eye(order))

        # Design columns with an all-ones column
        n = order - 1
        design = screen.screening_design(n, order + 1)
        if design.kind == "pb":
            columns = np.hstack([np.ones((order, 1)), design.rows[1:]])
            assert np.array_equal(columns.T @ columns, order * np.eye(order))
    with pytest.raises(ValueError, match="no Hadamard construction for order 52"):
        screen.hadamard_matrix(52)


# Effects
@pytest.mark.parametrize("n, budget, kind", [(6, 13, "ofat2"), (6, 12, "pb"), (10, 13, "pb"), (34, 60, "pb"),
                                             (6, 7, "ofat1")])
def test_linear_response_is_recovered(n, budget, kind):
    design = screen.screening_design(n, budget)
    assert design.kind == kind
    slopes = np.resize(np.array([3.0, -1.5, 0.25, 7.0, -0.125, 2.0, 0.0, -4.0]), n)
    found = screen.effects(design, linear_responses(design, 10.0, slopes))
    print(f"{kind} of {design.runs} runs recovers {found[:4]} ...")
    assert np.array_equal(found, slopes)


def test_effects_refuse_failed_and_short_responses():
    design = screen.screening_design(6, 12)
    values = linear_responses(design, 1.0, np.arange(6.0))
    for index in (0, 4):
        failed = values.copy()
        failed[index] = np.nan
        with pytest.raises(ValueError, match=rf"run {index} \(nan\)"):
            screen.effects(design, failed)
    with pytest.raises(ValueError, match="needs 9 response values"):
        screen.effects(design, values[:-1])
    print("effects refuse a NaN run and a short response")


# Shares
def test_shares_ignore_units():
    effects = np.array([3.0, -4.0, 0.0])
    print(f"shares of {effects}: {screen.shares(effects)}")
    assert np.allclose(screen.shares(effects), [0.36, 0.64, 0.0], rtol=1e-14)
    assert np.allclose(screen.shares(effects * 1e-15), screen.shares(effects), rtol=1e-12)


@pytest.mark.parametrize("effects", [[0.0, 0.0], [1.0, np.nan], [np.inf, 1.0], [], [[1.0, 2.0]]])
def test_shares_refuse(effects):
    print(f"shares refuse {effects}")
    with pytest.raises(ValueError):
        screen.shares(np.array(effects))


# Kept sets
def test_kept_just_past_and_just_short():
    past = screen.kept(np.array([0.6, 0.3901, 0.0099]))
    short = screen.kept(np.array([0.6, 0.3899, 0.0101]))
    print(f"kept just past 99%: {past}, just short: {short}")
    assert past == [0, 1]
    assert short == [0, 1, 2]


def test_kept_unequal_shares_in_both_orders():
    forward = screen.kept(np.array([0.7, 0.2, 0.1]), coverage=0.85)
    backward = screen.kept(np.array([0.1, 0.2, 0.7]), coverage=0.85)
    print(f"kept forward {forward}, backward {backward}")
    assert forward == [0, 1]
    assert backward == [2, 1]


def test_kept_ties_go_to_the_lower_index():
    assert screen.kept(np.array([0.25, 0.25, 0.25, 0.25]), coverage=0.5) == [0, 1]
    assert screen.kept(np.array([0.1, 0.45, 0.45]), coverage=0.5) == [1, 2]
    assert screen.kept(np.array([0.45, 0.1, 0.45]), coverage=0.5) == [0, 2]
    print("ties are broken by the lower index")


def test_kept_full_coverage_survives_rounding():
    shares = screen.shares(np.ones(7))
    print(f"sum of seven equal shares is 1 - {1.0 - np.cumsum(shares)[-1]:.3g}")
    assert screen.kept(shares, coverage=1.0) == list(range(7))
    assert screen.kept(np.array([0.5, 0.5, 0.0]), coverage=1.0) == [0, 1]


@pytest.mark.parametrize("coverage", [0.0, -0.1, 1.0001, np.nan])
def test_kept_refuses_coverage(coverage):
    print(f"kept refuses coverage {coverage}")
    with pytest.raises(ValueError, match="coverage"):
        screen.kept(np.array([0.5, 0.5]), coverage=coverage)


@pytest.mark.parametrize("shares", [[0.5, 0.4], [1.2, -0.2], [np.nan, 1.0], []])
def test_kept_refuses_garbled_shares(shares):
    print(f"kept refuses shares {shares}")
    with pytest.raises(ValueError):
        screen.kept(np.array(shares))


# Screening of several responses
def test_energy_only_parameter_is_kept():
    names = ["g_polycd", "g_activecd", "m_n1_vth", "m_p1_vth", "m_n2_vth", "m_s1_toxe"]
    design = screen.screening_design(len(names), 13)
    delay = np.array([3.0, -2.0, 1.0, 0.5, 0.2, 0.0]) * 1e-12
    energy = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0]) * 1e-15
    responses = {
        "cell_rise": linear_responses(design, 300e-12, delay),
        "setup_rise": linear_responses(design, 80e-12, -delay),
        "energy_rise": linear_responses(design, 20e-15, energy),
    }
    result = screen.screen(names, design, responses)
    print(f"kept {result.kept}, union {result.union}")
    assert result.kept["energy_rise"] == ["m_s1_toxe"]
    assert result.union == ["g_polycd", "g_activecd", "m_n1_vth", "m_p1_vth", "m_s1_toxe"]

    # Pooling the SI squares drops the same parameter
    pooled = sum(effects**2 for effects in result.effects.values())
    assert 5 not in screen.kept(pooled / pooled.sum())


def test_screen_refuses_failed_run():
    design = screen.screening_design(4, 9)
    values = linear_responses(design, 1e-10, np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12)
    failed = values.copy()
    failed[5] = np.nan
    with pytest.raises(ValueError, match=r"response setup_fall: run 5 \(nan\)"):
        screen.screen(list("abcd"), design, {"cell_rise": values, "setup_fall": failed})
    print("a NaN run names its response and run")


def test_screen_refuses_zero_total_and_wrong_length():
    design = screen.screening_design(4, 9)
    values = linear_responses(design, 1e-10, np.array([1.0, 2.0, 3.0, 4.0]) * 1e-12)
    with pytest.raises(ValueError, match="response energy_fall: the squared effects total 0"):
        screen.screen(list("abcd"), design, {"cell_rise": values, "energy_fall": np.full(9, 2e-14)})
    with pytest.raises(ValueError, match="response energy_fall: .* needs 9 response values"):
        screen.screen(list("abcd"), design, {"cell_rise": values, "energy_fall": values[:8]})
    with pytest.raises(ValueError, match="parameter names"):
        screen.screen(list("abc"), design, {"cell_rise": values})
    with pytest.raises(ValueError, match="no response"):
        screen.screen(list("abcd"), design, {})
    print("zero-total, short and misnamed screenings are refused")


# Report
def write_example_report(path, screening):
    screen.write_report(path, screening, cell="dfxtp", command="ugra screen dfxtp CLK Q --budget 60", seed=11,
                        spent=screening.runs, budget=60, units=UNITS, not_exposed=NOT_EXPOSED)


def test_report_contents_and_repeatability(tmp_path):
    screening = example_screening(34, 60)
    first, second = tmp_path / "first.md", tmp_path / "second.md"
    write_example_report(first, screening)
    write_example_report(second, screening)
    text = first.read_text()
    print(text)
    assert first.read_bytes() == second.read_bytes()
    assert text.startswith("Generated by `ugra screen dfxtp CLK Q --budget 60` with seed 11.")
    assert "do not edit" in text.splitlines()[0]
    assert "Plackett-Burman design of 56 runs and a nominal run" in text
    assert f"{screening.runs} runs of the budget of 60" in text
    for name in screening.names:
        assert f"| {name} |" in text
    for response in RESPONSES:
        assert f"| {response} |  | {len(screening.kept[response])} |" in text
    assert f"kept {len(screening.union)} of 34 parameters" in text
    assert "the response-surface paper kept 25 of 211" in text
    for term, reason in NOT_EXPOSED:
        assert f"| {term} | {reason} |" in text


def test_report_refuses_unknown_units(tmp_path):
    screening = example_screening()
    missing = {key: UNITS[key] for key in RESPONSES[:7]}
    with pytest.raises(ValueError, match="no unit given for response energy_fall"):
        screen.write_report(tmp_path / "report.md", screening, cell="dfxtp", command="ugra screen", seed=11,
                            spent=13, budget=13, units=missing, not_exposed=[])
    with pytest.raises(ValueError, match="unknown unit 'furlong'"):
        screen.write_report(tmp_path / "report.md", screening, cell="dfxtp", command="ugra screen", seed=11,
                            spent=13, budget=13, units={**UNITS, "energy_fall": "furlong"}, not_exposed=[])
    print("units that are missing or unknown are refused")


# Kept file
def test_kept_file_round_trip(tmp_path):
    screening = example_screening()
    stamp = {"cell": "dfxtp", "budget": 12, "kind": screening.kind, "seed": 11, "models": {"nfet": "0123abcd"}}
    path = tmp_path / "kept.json"
    screen.save_kept(path, screening, stamp)
    union, loaded = screen.load_kept(path)
    print(f"kept file holds {union} with stamp {loaded}")
    assert union == screening.union
    assert loaded == stamp
    assert json.loads(path.read_text())["responses"] == screening.kept


@pytest.mark.parametrize(
    "text, words",
    [
        ('{"kept": ["a"], "responses": {"cell_rise": ["a"]', "not a kept-parameter file"),
        ("", "not a kept-parameter file"),
        ('["a"]', "holds no object"),
        ('{"kept": ["a"], "responses": {"cell_rise": ["a"]}}', "lacks stamp"),
        ('{"responses": {"cell_rise": ["a"]}, "stamp": {}}', "lacks kept"),
        ('{"kept": ["a", "b"], "responses": {"cell_rise": ["a"]}, "stamp": {}}', "does not match"),
        ('{"kept": ["a", "b"], "responses": {"cell_rise": ["a"], "hold_rise": ["b"]}, "stamp": {}}',
         "does not match"),
        ('{"kept": "a", "responses": {"cell_rise": ["a"]}, "stamp": {}}', "list of parameter names"),
        ('{"kept": ["a"], "responses": {"cell_rise": "a"}, "stamp": {}}', "responses must map"),
        ('{"kept": ["a"], "responses": {"cell_rise": ["a"]}, "stamp": []}', "stamp must be an object"),
        ('{"kept": ["a"], "responses": {"r": ["a"]}, "stamp": {}}', "unknown responses r"),
    ],
)
def test_kept_file_refuses_garbled(tmp_path, text, words):
    path = tmp_path / "kept.json"
    path.write_text(text)
    print(f"kept file refuses {text!r}")
    with pytest.raises(ValueError, match=words):
        screen.load_kept(path)


# Screened effects against one-factor runs

def test_strongest_parameter_in_both_orders():
    from ugra.stats.screen import strongest_parameter
    assert strongest_parameter({"a": 1.0, "b": -3.0}) == "b"
    assert strongest_parameter({"b": -3.0, "a": 1.0}) == "b"
    assert strongest_parameter({"a": 2.0, "b": -2.0}) == "a"
    with pytest.raises(ValueError, match="no effects"):
        strongest_parameter({})


@pytest.mark.parametrize("direct, passes", [(10.0 / 1.0999, True), (10.0 / 1.1001, False),
                                            (10.0 / 0.9001, True), (10.0 / 0.8999, False)])
def test_effect_just_inside_and_past_the_limit(direct, passes):
    from ugra.stats.screen import compare_effects
    [check] = compare_effects({"setup_rise": {"a": 10.0, "b": 1.0}}, {"setup_rise": {"a": direct}})
    print(check.line())
    assert check.passed is passes


@pytest.mark.parametrize("direct", [{}, {"setup_rise": {}}, {"setup_rise": {"a": 0.0}},
                                    {"setup_rise": {"a": float("nan")}}])
def test_missing_or_zero_one_factor_effect_fails(direct):
    from ugra.stats.screen import compare_effects
    [check] = compare_effects({"setup_rise": {"a": 10.0}}, direct)
    assert not check.passed
    assert "not finite and non-zero" in check.reason


def test_sign_swap_fails():
    from ugra.stats.screen import compare_effects
    [check] = compare_effects({"energy_rise": {"a": -4.7e-17}}, {"energy_rise": {"a": 4.7e-17}})
    assert not check.passed


def test_effects_are_saved_and_read(tmp_path):
    from ugra.stats.screen import load_effects
    screening = example_screening()
    path = tmp_path / "kept.json"
    screen.save_kept(path, screening, {"cell": "x"})
    effects = load_effects(path)
    assert set(effects) == set(screening.effects)
    for response, values in screening.effects.items():
        assert [effects[response][name] for name in screening.names] == pytest.approx(list(values))


@pytest.mark.parametrize("effects", [None, {}, {"r": []}, {"r": {"a": "x"}}, {"r": {"a": float("inf")}}])
def test_garbled_effects_fail(tmp_path, effects):
    from ugra.stats.screen import load_effects
    screening = example_screening()
    path = tmp_path / "kept.json"
    screen.save_kept(path, screening, {"cell": "x"})
    data = json.loads(path.read_text())
    data["effects"] = effects
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_effects(path)


def test_seeded_design_draws_orthogonal_columns_from_the_seed():
    plain = screen.screening_design(34, 59)
    first, again, other = (screen.screening_design(34, 59, seed) for seed in (11, 11, 12))
    print(f"pb of {first.runs} runs, seeds 11 and 12 and no seed")
    assert first.kind == "pb" and first.runs == plain.runs
    assert np.array_equal(first.rows, again.rows)
    assert not np.array_equal(first.rows, other.rows)
    assert not np.array_equal(first.rows, plain.rows)
    order = first.runs - 1
    columns = np.hstack([np.ones((order, 1)), first.rows[1:]])
    assert np.array_equal(columns.T @ columns, order * np.eye(35))
    assert screen.screening_design(34, 69, 11).kind == "ofat2"


# Constraint lists
PS = 1e-12


@pytest.mark.parametrize("factor, count", [(1.000001, 4), (0.999999, 3)])
def test_constraint_list_one_effect_just_past_and_just_short(factor, count):
    effects = np.array([3.0, -2.0, 1.0, 0.25 * factor]) * PS
    listed = screen.constraint_list(effects)
    print(f"left-out effect {0.25 * factor:.7f} ps keeps {listed}")
    assert listed == list(range(count))


@pytest.mark.parametrize("factor, count", [(1.0001, 3), (0.9999, 2)])
def test_constraint_list_two_effects_just_past_and_just_short(factor, count):
    effects = np.array([-3.0, 2.0, 0.15 * factor, 0.2 * factor]) * PS
    listed = screen.constraint_list(effects)
    print(f"left-out effects {0.15 * factor:.5f} and {0.2 * factor:.5f} ps keep {listed}")
    assert listed == [0, 1, 3, 2][:count]


def test_constraint_list_unequal_effects_in_both_orders():
    forward = screen.constraint_list(np.array([4.0, -3.0, 2.0, 0.1, 0.05]) * PS)
    backward = screen.constraint_list(np.array([0.05, 0.1, 2.0, -3.0, 4.0]) * PS)
    print(f"constraint list forward {forward}, backward {backward}")
    assert forward == [0, 1, 2]
    assert backward == [4, 3, 2]


def test_constraint_list_ties_go_to_the_lower_index():
    assert screen.constraint_list(np.array([1.0, -1.0, 1.0, 0.1]) * PS) == [0, 1, 2]
    assert screen.constraint_list(np.array([0.1, 1.0, 1.0, -1.0, 1.0, 0.1]) * PS) == [1, 2, 3, 4]
    assert screen.constraint_list(np.array([0.1, 0.1, 0.1, 0.1]) * PS) == [0, 1]
    print("ties in a constraint list go to the lower index")


def test_constraint_list_keeps_two_when_little_is_left_out():
    assert screen.constraint_list(np.array([0.1, 3.0, 0.05]) * PS) == [1, 0]
    assert screen.constraint_list(np.array([3.0]) * PS) == [0]
    assert screen.constraint_list(np.array([0.0, 0.0, 0.0])) == [0, 1]
    print("a constraint list holds two parameters when the rest fall within the limit")


@pytest.mark.parametrize("effects", [[], [[1e-12, 2e-12]], [1e-12, np.nan], [np.inf, 1e-12]])
def test_constraint_list_refuses_garbled_effects(effects):
    print(f"constraint list refuses {effects}")
    with pytest.raises(ValueError, match="effects"):
        screen.constraint_list(np.array(effects))


def constraint_screening() -> screen.Screening:
    names = ["g_polycd", "g_activecd", "m_n1_vth", "m_p1_vth", "m_n2_vth", "m_s1_toxe"]
    design = screen.screening_design(len(names), 13)
    responses = {
        "cell_rise": linear_responses(design, 300e-12, np.array([3.0, -2.0, 1.0, 0.5, 0.0, 0.0]) * PS),
        "setup_rise": linear_responses(design, 80e-12, np.array([-3.0, 0.0, 0.0, 0.5, 0.2, 0.2]) * PS),
        "setup_fall": linear_responses(design, 90e-12, np.array([0.0, 2.0, 0.3, 0.0, 0.1, 0.0]) * PS),
        "hold_rise": linear_responses(design, -20e-12, np.array([0.0, 0.0, 0.0, 0.0, 4.0, 1.0]) * PS),
        "hold_fall": linear_responses(design, -30e-12, np.array([0.0, 0.0, 0.0, 0.0, -4.0, 0.3]) * PS),
        "energy_rise": linear_responses(design, 20e-15, np.array([0.0, 0.0, 0.0, 0.0, 0.0, 1.0]) * 1e-15),
    }
    return screen.screen(names, design, responses)


def test_hold_lists_stay_out_of_the_union():
    result = constraint_screening()
    print(f"99% lists {result.kept}\nconstraint lists {result.constraints}\nunion {result.union}")
    assert result.kept["hold_rise"] == ["m_n2_vth", "m_s1_toxe"]
    assert result.kept["hold_fall"] == ["m_n2_vth"]
    assert "m_n2_vth" not in result.union
    assert result.union == ["g_polycd", "g_activecd", "m_n1_vth", "m_p1_vth", "m_s1_toxe"]
    assert result.constraints == {
        "setup_rise": ["g_polycd", "m_p1_vth", "m_n2_vth"],
        "setup_fall": ["g_activecd", "m_n1_vth"],
        "hold_rise": ["m_n2_vth", "m_s1_toxe"],
        "hold_fall": ["m_n2_vth", "m_s1_toxe"],
    }
    assert result.left_out("setup_rise") == pytest.approx(0.2 * PS, rel=1e-12)
    assert result.left_out("setup_fall") == pytest.approx(0.1 * PS, rel=1e-12)


def test_screen_refuses_unknown_response_and_an_empty_union():
    design = screen.screening_design(4, 9)
    values = linear_responses(design, 1e-10, np.array([1.0, 2.0, 3.0, 4.0]) * PS)
    with pytest.raises(ValueError, match="unknown responses clk_q_rise"):
        screen.screen(list("abcd"), design, {"clk_q_rise": values})
    with pytest.raises(ValueError, match="kept union is empty"):
        screen.screen(list("abcd"), design, {"hold_rise": values, "hold_fall": values})
    print("an unknown response and a screen of hold alone are refused")


def test_constraint_lists_round_trip(tmp_path):
    result = constraint_screening()
    path = tmp_path / "kept.json"
    screen.save_kept(path, result, {"cell": "dfxtp"})
    lists = screen.load_constraint_lists(path)
    union, _ = screen.load_kept(path)
    print(f"constraint lists read back: {lists}")
    assert lists == result.constraints
    assert list(lists) == list(screen.CONSTRAINT_RESPONSES)
    assert union == result.union
    assert json.loads(path.read_text())["constraints"] == result.constraints


@pytest.mark.parametrize("change, words", [
    (lambda data: data.pop("constraints"), "lacks constraints"),
    (lambda data: data.update(constraints=["setup_rise"]), "must map"),
    (lambda data: data["constraints"].pop("hold_fall"), "constraints lack hold_fall"),
    (lambda data: data["constraints"].update(clk_q_rise=["g_polycd"]), "unknown responses clk_q_rise"),
    (lambda data: data["constraints"].update(hold_rise=[]), "non-empty list"),
    (lambda data: data["constraints"].update(hold_rise="m_n2_vth"), "non-empty list"),
    (lambda data: data["constraints"].update(hold_rise=["m_n2_vth", 3]), "non-empty list"),
    (lambda data: data["constraints"].update(hold_rise=["m_n2_vth", "m_n2_vth"]), "twice"),
    (lambda data: data["constraints"].update(hold_rise=["m_n2_vth", "m_x99_vth"]), "names m_x99_vth"),
    (lambda data: data["constraints"].update(hold_rise=["m_s1_toxe", "m_n2_vth"]), "not the one"),
    (lambda data: data["constraints"].update(setup_fall=["g_activecd"]), "not the one"),
    (lambda data: data["effects"].pop("hold_fall"), "no effects beside it"),
])
def test_constraint_lists_refuse_garbled(tmp_path, change, words):
    path = tmp_path / "kept.json"
    screen.save_kept(path, constraint_screening(), {"cell": "dfxtp"})
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    print(f"constraint lists refused for {words!r}")
    with pytest.raises(ValueError, match=words):
        screen.load_constraint_lists(path)


def test_report_lists_the_constraint_lists(tmp_path):
    result = constraint_screening()
    path = tmp_path / "report.md"
    screen.write_report(path, result, cell="dfxtp", command="ugra screen dfxtp CLK Q --budget 13", seed=11,
                        spent=13, budget=13, units=UNITS, not_exposed=[])
    text = path.read_text()
    print(text)
    assert "## Constraint lists" in text
    assert "at most 0.25 ps per sigma" in text
    assert "| setup_rise | 3 | 0.200 ps | g_polycd, m_p1_vth, m_n2_vth |" in text
    assert "| hold_fall | 2 | 0 ps | m_n2_vth, m_s1_toxe |" in text
    assert "Hold's own sets are listed for reference and do not enter it." in text
