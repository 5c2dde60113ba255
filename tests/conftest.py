import os
import subprocess
import sys

import pytest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "make_check_cases.py")


# The small GDS files of the layout checks, written once per test run.
@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("check_cases")
    subprocess.run([sys.executable, CASES, str(folder)], check=True)
    return folder
