import pytest

from classify_mismatch import RecordError, main, read_run, read_sample, worst

RIGHT = """vector crowded0: expected 0 index 0 no_winner 0 comparators 0 latency 200.2 ns
vector crowded1: expected 1 index 1 no_winner 0 comparators 1 latency 200.2 ns
correct = 2
strobe_to_valid_ns = 200.16
"""

ONE_MISSED = """vector crowded0: expected 0 index 0 no_winner 1 comparators none latency 200.2 ns
vector crowded1: expected 1 index 1 no_winner 0 comparators 1 latency 200.2 ns
correct = 1
strobe_to_valid_ns = 200.16
"""


def write_run(folder, logs):
    for number, text in logs.items():
        sample = folder / f"tt_ripple_1.0_sample_{number}"
        sample.mkdir(parents=True)
        if text is not None:
            (sample / "post.log").write_text(text)
    return folder


def test_known_counts_and_misses(tmp_path):
    run = write_run(tmp_path / "run", {1: RIGHT, 2: ONE_MISSED})
    output = tmp_path / "record.rst"
    assert main([str(run), str(output), "--command", "signoff sim"]) == 0
    text = output.read_text()
    assert "1 of 2 samples decided every vector right, and 3 of\n4 decisions" in text
    assert "crowded0 (no winner)" in text
    assert "The worst was sample 2" in text


def test_worst_in_both_orders(tmp_path):
    first = read_run(write_run(tmp_path / "a", {1: ONE_MISSED, 2: RIGHT}))
    second = read_run(write_run(tmp_path / "b", {1: RIGHT, 2: ONE_MISSED}))
    assert worst(first) == 1
    assert worst(second) == 2


def test_wrong_index_is_missed(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(RIGHT.replace("expected 1 index 1", "expected 1 index 3")
                    .replace("correct = 2", "correct = 1"))
    records, correct = read_sample(path)
    assert correct == 1
    assert [record["right"] for record in records] == [True, False]


def test_missing_sample_fails(tmp_path):
    run = write_run(tmp_path / "run", {1: RIGHT, 2: None})
    with pytest.raises(RecordError):
        read_run(run)
    assert main([str(run), str(tmp_path / "out.rst"), "--command", "x"]) == 1


def test_gap_in_samples_fails(tmp_path):
    with pytest.raises(RecordError):
        read_run(write_run(tmp_path / "run", {1: RIGHT, 3: RIGHT}))


def test_garbled_log_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("vector crowded0: expected zero\ncorrect = many\n")
    with pytest.raises(RecordError):
        read_sample(path)


def test_count_disagreeing_with_vectors_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text(RIGHT.replace("correct = 2", "correct = 0"))
    with pytest.raises(RecordError):
        read_sample(path)
