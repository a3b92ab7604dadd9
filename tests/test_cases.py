# Committed test cases

from casegen import CASES, write_cases

NOT_GENERATED = {"README.rst"}


def test_committed_cases_match_the_generator(tmp_path):
    print("writing every case afresh and comparing it with tests/cases")
    names = write_cases(tmp_path)
    committed = sorted(path.name for path in CASES.iterdir() if path.name not in NOT_GENERATED)
    assert committed == names, "tests/cases holds files that the generator does not write, or lacks some"
    for name in names:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), f"{name} differs, run make cases"
