# Divider layout script tests

import os
import shutil
import subprocess

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "cml_div2.py")


# Run the script from a copy, so that a failed run writes nothing into the project
def run_script(tmp_path, pdk_root):
    (tmp_path / "layout").mkdir()
    shutil.copy(SCRIPT, tmp_path / "layout" / "cml_div2.py")
    environment = {"PATH": os.environ["PATH"], "HOME": str(tmp_path), "PDK_ROOT": pdk_root}
    return subprocess.run(["klayout", "-zz", "-r", "layout/cml_div2.py"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=600)


def test_missing_kit_is_an_error(tmp_path):
    result = run_script(tmp_path, str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "cannot load the SG13_dev PCells" in result.stderr
    assert not (tmp_path / "build" / "layout" / "cml_div2.gds").exists()
