import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("tc_code", ROOT / "scripts" / "tc_code.py")
tc_code = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tc_code)


@pytest.mark.parametrize("text, code", [("0", 0), ("15.0", 15), ("16", 16), ("31.0", 31)])
def test_code_from_the_run(text, code):
    assert tc_code.fixed_code({"SIGNOFF_CODE": text}) == code


@pytest.mark.parametrize("env, message", [
    ({}, "SIGNOFF_CODE is not set"),
    ({"SIGNOFF_CODE": "2.5"}, "not a whole trim code"),
    ({"SIGNOFF_CODE": "mid"}, "not a trim code"),
    ({"SIGNOFF_CODE": "nan"}, "not a whole trim code"),
    ({"SIGNOFF_CODE": "32"}, "outside 0..31"),
    ({"SIGNOFF_CODE": "-1"}, "outside 0..31"),
])
def test_bad_code_fails(env, message):
    with pytest.raises((ValueError, RuntimeError), match=message):
        tc_code.fixed_code(env)
