# ------------------------------------------------------------------------------
# magic.py          Batch Magic runs for the layout scripts
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import PACKAGE, ROOT

KIT = "ihp-sg13g2"


class MagicError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, KIT).is_dir():
        raise MagicError(f"PDK_ROOT does not hold {KIT}")
    return Path(root)


def magicrc():
    rc = pdk_root() / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not rc.is_file():
        raise MagicError(f"no magicrc at {rc}")
    return rc


def run_script(script, workdir, timeout=600, root=ROOT):
    """Run one Magic Tcl script in batch, in workdir, and return its output.

    The primitives folder is passed as WB_PRIMITIVES so that every script
    can source the procedures it needs.
    """
    if shutil.which("magic") is None:
        raise MagicError("magic is not on PATH")
    script = Path(script).resolve()
    if not script.is_file():
        raise MagicError(f"no script at {script}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env["WB_PRIMITIVES"] = str(PACKAGE / "primitives")
    env["WB_ROOT"] = str(Path(root).resolve())

    # Magic exits 0 after a Tcl error in a batch script, so the script is
    # sourced under catch and the outcome printed as a fixed word.
    driver = (
        f"if {{[catch {{source {{{script}}}}} err]}} {{\n"
        "    puts \"WB_ERROR: $err\"\n"
        "    puts \"WB_TRACE: [string map {\\n { | }} $::errorInfo]\"\n"
        "    quit -noprompt\n"
        "}\n"
        "puts WB_DONE\n"
        "quit -noprompt\n"
    )
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=workdir, delete=False) as handle:
        handle.write(driver)
        driver_path = Path(handle.name)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(driver_path)]
    try:
        result = subprocess.run(command, cwd=workdir, env=env, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL)
    finally:
        driver_path.unlink(missing_ok=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise MagicError(f"magic exited {result.returncode} on {script}\n{output[-4000:]}")
    error = re.search(r"^WB_ERROR: (.*)$", output, re.MULTILINE)
    if error:
        raise MagicError(f"{script.name}: {error.group(1)}\n{output[-4000:]}")
    if not re.search(r"^WB_DONE$", output, re.MULTILINE):
        raise MagicError(f"magic did not finish {script}\n{output[-4000:]}")
    return output


def run_text(text, workdir, timeout=600, root=ROOT):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir=workdir, delete=False) as handle:
        handle.write(text)
        path = Path(handle.name)
    try:
        return run_script(path, workdir, timeout, root)
    finally:
        path.unlink(missing_ok=True)
