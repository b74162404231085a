"""Worker pool."""

from pathlib import Path

from colser.pool import run_batches


def square(arguments):
    """Each item's square, a message for a negative item, and the folder and tag that the worker got."""
    tag, folder, batch = arguments
    found = []
    for number, item in batch:
        if item < 0:
            found.append((number, None, f"item {number} is negative"))
        else:
            found.append((number, (item * item, Path(folder).name, tag), None))
    return found


def test_results_come_back_in_the_order_of_the_items(tmp_path):
    items = [3, 1, 4, 1, 5, 9, 2]
    results, errors = run_batches(square, items, tmp_path, 3, ("t",))
    assert [result[0] for result in results] == [9, 1, 16, 1, 25, 81, 4] and errors == []
    assert {result[1] for result in results} == {"worker0", "worker1", "worker2"}
    assert [result[1] for result in results[:4]] == ["worker0", "worker1", "worker2", "worker0"]
    assert all(result[2] == "t" for result in results)


def test_no_more_workers_than_items(tmp_path):
    results, _ = run_batches(square, [2, 3], tmp_path, 8, ("t",))
    assert sorted(result[1] for result in results) == ["worker0", "worker1"]
    assert run_batches(square, [], tmp_path, 8, ("t",)) == ([], [])


def test_failed_items_give_their_messages_in_item_order(tmp_path):
    # Items 4 and 1 fail on different workers; the messages follow the items, whatever order the workers finish in
    results, errors = run_batches(square, [0, -1, 2, 3, -4], tmp_path, 2, ("t",))
    assert errors == ["item 1 is negative", "item 4 is negative"]
    assert results[1] is None and results[4] is None and results[2][0] == 4
    _, errors = run_batches(square, [-4, 0, 2, 3, -1], tmp_path, 2, ("t",))
    assert errors == ["item 0 is negative", "item 4 is negative"]
