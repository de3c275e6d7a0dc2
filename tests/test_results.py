# ==============================================================================
# test_results.py - worst value of a row for the README table
# ==============================================================================

from tutrin import results


def test_worst_of_a_max_row_is_the_largest_in_either_order():
    spec = {"name": "lock_corners", "max": 100}
    values = [(40.0, "tt", "schematic"), (75.0, "ss", "schematic")]
    assert results.worst(spec, values)[1] == "ss"
    assert results.worst(spec, values[::-1])[1] == "ss"


def test_worst_of_a_min_row_is_the_smallest_in_either_order():
    spec = {"name": "range_high", "min": 500}
    values = [(581.0, "ss", "schematic"), (946.0, "ff", "schematic")]
    assert results.worst(spec, values)[1] == "ss"
    assert results.worst(spec, values[::-1])[1] == "ss"


def test_no_values_give_no_worst():
    assert results.worst({"name": "jitter", "max": 15}, []) is None
