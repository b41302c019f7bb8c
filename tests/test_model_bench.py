# Model bench run split tests

from benches import model as model_bench


def test_points_split_evenly_in_order():
    print("sixteen single points on two workers")
    parts = model_bench.groups_in_parts([[(b, 0.33)] for b in range(16)], 2)
    assert [len(p) for p in parts] == [8, 8]
    assert [b for part in parts for b, _ in part] == list(range(16))


def test_pairs_are_never_split():
    print("pairs of unequal count on two and three workers")
    pairs = [[(3, 0.30), (3, 0.32)], [(5, 0.26)], [(7, 0.30), (7, 0.32)], [(9, 0.28), (9, 0.31)]]
    for workers in (2, 3):
        parts = model_bench.groups_in_parts(pairs, workers)
        assert len(parts) == workers
        assert sum(parts, []) == sum(pairs, [])
        for part in parts:
            bands = [b for b, _ in part]
            assert all(bands.count(b) == sum(len(p) for p in pairs if p[0][0] == b) for b in bands)


def test_one_worker_takes_one_run():
    print("one worker, and more workers than groups")
    groups = [[(1, 0.2), (1, 0.5)], [(2, 0.2), (2, 0.5)]]
    assert model_bench.groups_in_parts(groups, 1) == [sum(groups, [])]
    assert len(model_bench.groups_in_parts(groups, 8)) == 2


def test_empty_groups_give_no_run():
    print("no points at all")
    assert model_bench.groups_in_parts([[], []], 2) == []
