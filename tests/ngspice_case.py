"""Runs a test deck in ngspice and reads the figures that it prints."""
import re
import subprocess


def run_deck(folder, text, names=r"\w+"):
    """Writes text to folder/case.sp and runs it. Returns the figures printed as
    NAME = VALUE whose names match the pattern names, and the whole log."""
    (folder / "case.sp").write_text(text)
    log = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True, timeout=120).stdout
    figures = dict(re.findall(rf"(?m)^({names}) = (\S+)$", log))
    return {name: float(value) for name, value in figures.items()}, log
