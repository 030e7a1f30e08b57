import json

import pytest

from gittree import commit_all, git
from ovphi import runrecord


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "project"
    root.mkdir()
    (root / "bench.sp").write_text("first\n")
    (root / "cell.lef").write_text("SIZE 1 BY 2 ;\n")
    commit_all(root)
    return root


def signoff(root, text='{"verdict": "OPEN"}'):
    run = root / "build/signoff/ovphi"
    run.mkdir(parents=True, exist_ok=True)
    (run / "report.json").write_text(text)
    return run


def recorded_run(root):
    start = root / "build/runrecord/start.json"
    runrecord.start(start, root)
    run = signoff(root)
    runrecord.finish("make test", run, start, root)
    return run


def test_clean_run_is_accepted(tree):
    run = recorded_run(tree)
    record = runrecord.check(["bench.sp", "cell.lef"], run, tree)
    assert record["clean"] is True
    assert record["command"] == "make test"
    head = git(tree, "rev-parse", "HEAD")
    assert record["commit"] == head


def test_file_changed_after_the_run_is_refused(tree):
    run = recorded_run(tree)
    (tree / "cell.lef").write_text("SIZE 2 BY 2 ;\n")
    with pytest.raises(runrecord.RecordError, match="cell.lef changed since the run"):
        runrecord.check(["bench.sp", "cell.lef"], run, tree)


def test_file_committed_after_the_run_is_refused(tree):
    run = recorded_run(tree)
    (tree / "bench.sp").write_text("second\n")
    git(tree, "commit", "-qam", "second")
    with pytest.raises(runrecord.RecordError, match="bench.sp changed since the run"):
        runrecord.check(["bench.sp"], run, tree)


def test_file_the_report_does_not_read_may_change(tree):
    run = recorded_run(tree)
    (tree / "notes.md").write_text("later\n")
    git(tree, "add", "notes.md")
    git(tree, "commit", "-qm", "notes")
    assert runrecord.check(["bench.sp"], run, tree)["clean"] is True


def test_run_from_uncommitted_tree_is_refused(tree):
    (tree / "bench.sp").write_text("edited\n")
    run = recorded_run(tree)
    with pytest.raises(runrecord.RecordError, match="uncommitted tree .*bench.sp"):
        runrecord.check(["cell.lef"], run, tree)


def test_untracked_file_makes_the_run_unclean(tree):
    (tree / "new.inc").write_text("new\n")
    run = recorded_run(tree)
    with pytest.raises(runrecord.RecordError, match="new.inc"):
        runrecord.check(["cell.lef"], run, tree)


def test_commit_during_the_run_makes_it_unclean(tree):
    start = tree / "build/runrecord/start.json"
    runrecord.start(start, tree)
    (tree / "bench.sp").write_text("second\n")
    git(tree, "commit", "-qam", "second")
    run = signoff(tree)
    record = runrecord.finish("make test", run, start, tree)
    assert record["clean"] is False
    with pytest.raises(runrecord.RecordError, match="uncommitted tree"):
        runrecord.check(["cell.lef"], run, tree)


def test_later_signoff_run_is_refused(tree):
    run = recorded_run(tree)
    signoff(tree, '{"verdict": "PASS"}')
    with pytest.raises(runrecord.RecordError, match="not the report"):
        runrecord.check(["bench.sp"], run, tree)


def test_missing_record_is_refused(tree):
    run = signoff(tree)
    with pytest.raises(runrecord.RecordError, match="run.json is missing"):
        runrecord.check(["bench.sp"], run, tree)


def test_garbled_record_is_refused(tree):
    run = recorded_run(tree)
    (run / "run.json").write_text("{commit")
    with pytest.raises(runrecord.RecordError, match="cannot be read"):
        runrecord.check(["bench.sp"], run, tree)


def test_record_without_report_hash_is_refused(tree):
    run = recorded_run(tree)
    record = json.loads((run / "run.json").read_text())
    del record["report_sha256"]
    (run / "run.json").write_text(json.dumps(record))
    with pytest.raises(runrecord.RecordError, match="no report_sha256"):
        runrecord.check(["bench.sp"], run, tree)


def test_missing_read_file_is_refused(tree):
    run = recorded_run(tree)
    with pytest.raises(runrecord.RecordError, match="absent.sp is missing"):
        runrecord.check(["absent.sp"], run, tree)


def test_finish_without_start_fails(tree):
    run = signoff(tree)
    with pytest.raises(runrecord.RecordError, match="not started"):
        runrecord.finish("make test", run, tree / "build/runrecord/start.json", tree)


def test_finish_without_report_fails(tree):
    start = tree / "build/runrecord/start.json"
    runrecord.start(start, tree)
    with pytest.raises(runrecord.RecordError, match="wrote no report"):
        runrecord.finish("make test", tree / "build/signoff/ovphi", start, tree)


# BUILT FILES
def built_run(root, remake=None):
    (root / "build/block").mkdir(parents=True, exist_ok=True)
    (root / "build/block/final.json").write_text('{"rows": 10}')
    start = root / "build/runrecord/start.json"
    runrecord.start(start, root, built=("build/block/final.json",))
    run = signoff(root)
    if remake:
        remake()
    runrecord.finish("make test", run, start, root, built=("build/block/final.json",))
    return run


def test_built_file_is_recorded_and_accepted(tree):
    run = built_run(tree)
    record = runrecord.check(["bench.sp"], run, tree, built=["build/block/final.json"])
    assert record["built"]["build/block/final.json"] == runrecord.digest(tree / "build/block/final.json")


def test_built_file_changed_after_the_run_is_refused(tree):
    run = built_run(tree)
    (tree / "build/block/final.json").write_text('{"rows": 11}')
    with pytest.raises(runrecord.RecordError, match="final.json is not the one that the run"):
        runrecord.check(["bench.sp"], run, tree, built=["build/block/final.json"])


def test_built_file_remade_during_the_run_makes_it_unclean(tree):
    run = built_run(tree, lambda: (tree / "build/block/final.json").write_text('{"rows": 12}'))
    with pytest.raises(runrecord.RecordError, match="remade during the run"):
        runrecord.check(["bench.sp"], run, tree, built=["build/block/final.json"])


def test_built_file_the_run_never_saw_is_refused(tree):
    run = recorded_run(tree)
    (tree / "build/block").mkdir(parents=True)
    (tree / "build/block/final.def").write_text("DESIGN x ;\n")
    with pytest.raises(runrecord.RecordError, match="records no build/block/final.def"):
        runrecord.check(["bench.sp"], run, tree, built=["build/block/final.def"])


def test_garbled_built_digests_are_refused(tree):
    run = built_run(tree)
    record = json.loads((run / "run.json").read_text())
    record["built"] = ["build/block/final.json"]
    (run / "run.json").write_text(json.dumps(record))
    with pytest.raises(runrecord.RecordError, match="built digests that cannot be read"):
        runrecord.check(["bench.sp"], run, tree, built=["build/block/final.json"])
