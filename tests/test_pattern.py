import pytest

from amatchsizer.pattern import (DUMMY, PatternError, centroid, common_centroid,
                                 interdigitated, with_end_dummies)


def rows_text(grid):
    return [" ".join(row) for row in grid]


def test_pair_is_abba_over_baab():
    grid = common_centroid({"A": 4, "B": 4}, 2)
    assert rows_text(grid) == ["A B B A", "B A A B"]


@pytest.mark.parametrize("counts, rows", [
    ({"A": 4, "B": 4}, 2),
    ({"A": 2, "B": 2}, 2),
    ({"A": 8, "B": 8}, 2),
    ({"A": 2, "B": 4}, 2),
    ({"A": 4, "B": 2}, 2),
    ({"A": 2, "B": 2}, 1),
    ({"A": 1, "B": 2}, 1),
    ({"A": 2, "B": 1}, 1),
    ({"A": 6, "B": 6}, 2),
    ({"A": 4, "B": 4}, 4),
])
def test_centroids_coincide(counts, rows):
    grid = with_end_dummies(common_centroid(counts, rows))
    ax, ay = centroid(grid, "A")
    bx, by = centroid(grid, "B")
    assert ax == pytest.approx(bx, abs=1e-12)
    assert ay == pytest.approx(by, abs=1e-12)
    for name, count in counts.items():
        assert sum(row.count(name) for row in grid) == count


def test_unequal_counts_in_both_orders_place_the_same_pattern():
    forward = common_centroid({"A": 2, "B": 4}, 2)
    backward = common_centroid({"B": 4, "A": 2}, 2)
    assert forward == backward


def test_every_row_starts_and_ends_with_a_dummy():
    grid = with_end_dummies(common_centroid({"A": 4, "B": 4}, 2))
    for row in grid:
        assert row[0] == DUMMY and row[-1] == DUMMY
        assert DUMMY not in row[1:-1]


@pytest.mark.parametrize("counts, rows", [({"A": 4, "B": 4}, 2), ({"A": 8, "B": 8}, 2),
                                          ({"A": 2, "B": 2}, 2), ({"A": 6, "B": 6}, 2)])
def test_interdigitation_alternates(counts, rows):
    grid = common_centroid(counts, rows)
    for row in grid:
        runs = [1]
        for left, right in zip(row, row[1:]):
            runs.append(runs[-1] + 1 if left == right else 1)
        assert max(runs) <= 2, row
    for upper, lower in zip(grid, grid[1:]):
        assert all(a != b for a, b in zip(upper, lower))


def test_single_row_interdigitation():
    assert interdigitated({"A": 2, "B": 2}) == [["A", "B", "B", "A"]]
    assert interdigitated({"A": 4, "B": 4}) == [["A", "B", "A", "B", "B", "A", "B", "A"]]


@pytest.mark.parametrize("counts, rows", [
    ({"A": 3, "B": 3}, 2),
    ({"A": 3, "B": 4}, 2),
    ({"A": 4, "B": 3}, 2),
    ({"A": 1, "B": 1}, 1),
    ({"A": 3, "B": 3}, 1),
    ({"A": 3, "B": 5}, 1),
    ({"A": 5, "B": 3}, 1),
    ({"A": 2, "B": 2}, 4),
])
def test_counts_without_a_common_centroid_are_refused(counts, rows):
    with pytest.raises(PatternError, match="common centroid"):
        common_centroid(counts, rows)


@pytest.mark.parametrize("counts, rows", [
    ({}, 2),
    ({"A": 0, "B": 4}, 2),
    ({"A": -4, "B": 4}, 2),
    ({"A": 4.0, "B": 4}, 2),
    ({"A": True, "B": 4}, 2),
    ({DUMMY: 4, "B": 4}, 2),
    ({"A": 4, "B": 4}, 0),
    ({"A": 4, "B": 4}, "2"),
])
def test_garbled_inputs_are_refused(counts, rows):
    with pytest.raises(PatternError):
        common_centroid(counts, rows)


def test_centroid_of_an_absent_device_is_an_error():
    with pytest.raises(PatternError):
        centroid([["A", "B"]], "C")
