"""`make student` writes the student copies: templates with the solutions cut out, no grader, no faults."""
import importlib.util
import re

import pytest

from igalo import env, student


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    out = tmp_path_factory.mktemp("student")
    student.build(out)
    return out


def solution_lines(path):
    inside, lines = False, []
    for ln in path.read_text().splitlines():
        if "BEGIN SOLUTION" in ln:
            inside = True
        elif "END SOLUTION" in ln:
            inside = False
        elif inside and ln.strip():
            lines.append(ln.strip())
    return lines


def test_every_lab_has_a_student_folder(copy):
    labs = sorted(p.name for p in env.LABS.iterdir() if p.is_dir())
    assert len(labs) == 10
    assert sorted(p.name for p in copy.iterdir()) == labs


def test_no_grader_fault_or_solution_text(copy):
    files = [p for p in copy.rglob("*") if p.is_file()]
    assert not [p for p in files if "grader" in p.parts or "faults" in p.parts or p.name == "faults.yaml"]
    assert not [p for p in files if "checks.py" == p.name]
    from igalo import grading
    refs = [(lab, grading.lab_config(lab)["reference"] / f) for lab in env.LABS.iterdir()
            if grading.lab_built(lab) for f in grading.lab_config(lab)["files"]
            if f not in grading.lab_config(lab)["carried"]]
    assert len(refs) >= 2
    for lab, ref in refs:
        sol = solution_lines(ref)
        assert sol, f"{ref} has no solution regions"
        text = (copy / lab.name / ref.name).read_text()  # submissions are flat, by file name
        assert "BEGIN SOLUTION" not in text and "END SOLUTION" not in text
        leaked = [s for s in sol if len(s) > 12 and s in text]
        assert not (ref.suffix == ".sch" and any(v in text for v in ("W_IN=10u", "L_RB=30u")))
        assert not leaked, f"{ref.name}: solution lines in the student copy: {leaked[:3]}"


def test_template_imports_and_its_todos_raise(copy):
    path = copy / "01_sizing" / "sizing.py"
    assert (copy / "01_sizing" / "inputs.yaml").exists()
    spec_ = importlib.util.spec_from_file_location("student_sizing", path)
    mod = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(mod)
    for fn in ("design", "v_b", "booster_high", "settling_time"):
        with pytest.raises(NotImplementedError):
            getattr(mod, fn)(*([1.0] * (getattr(mod, fn).__code__.co_argcount)))


def test_unbalanced_markers_are_an_error():
    with pytest.raises(student.MarkerError):
        student.strip("a\n# BEGIN SOLUTION\nb\n")
    with pytest.raises(student.MarkerError):
        student.strip("a\n# END SOLUTION\n")
    with pytest.raises(student.MarkerError):
        student.strip("# BEGIN SOLUTION\n# BEGIN SOLUTION\n# END SOLUTION\n")
    assert re.search(r"raise NotImplementedError", student.strip("    # BEGIN SOLUTION\n    x = 1\n    # END SOLUTION\n", "x.py"))
    sch = student.strip("* BEGIN SOLUTION\n.param W_IN=10u L_IN=2u\n* END SOLUTION\n", "a.sch")
    assert ".param W_IN=TODO L_IN=TODO" in sch and "10u" not in sch
