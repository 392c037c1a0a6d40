# ------------------------------------------------------------------------------
# magic.py    Magic in batch mode with the kit's setup
# ------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess


class MagicError(Exception):
    pass


def run(script, folder, name, marker):
    """Run the Tcl text script as folder/NAME.tcl and return Magic's output.

    The script must print marker once it has done its work. Magic goes on
    past most errors, so anything else counts as a failure, with the first
    'Error:' line of its output or the log's path as the reason.
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MagicError("PDK_ROOT is not set")
    rcfile = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise MagicError(f"{rcfile} does not exist")

    folder = pathlib.Path(folder)
    (folder / f"{name}.tcl").write_text(script)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"{name}.tcl"],
                              cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if marker not in done.stdout:
        error = re.search(r"^Error: .*$", done.stdout, re.M)
        raise MagicError(f"Magic stopped early: {error[0] if error else 'see ' + str(log)}")
    return done.stdout
