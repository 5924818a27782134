#!/usr/bin/env python3
"""Write the model bench's typ parameters and tables into rtl/ketref_model.sv as its defaults."""
# The defaults serve the model where no bench passes parameters (the controller's bench, a chip's
# simulation at typ). From the project root, after `signoff sim signoff/ketref.toml model --corner typ
# --samples 0 --out OUT`:  python3 tools/model_defaults.py OUT/spec/model/typ/model "WHAT RAN"
# (WHAT RAN names the run, e.g. its command and commit; it is written beside the tables)
import re
import sys
from pathlib import Path

MODEL = Path("rtl/ketref_model.sv")
TABLES = ("curve", "pole_a", "pole_b", "curve_x", "pole_x")   # curves.txt: e, then 3 columns each


# Where the defaults stand in the model's text, for the writer (main) and the reader (shipped) alike
def param_re(name):
    return rf"(?P<head>parameter real (?P<name>{name})\s*=\s*)(?P<value>[-+0-9.eE]+)"


def table_re(name):
    return rf"(?P<head>\b{name} = '\{{)(?P<values>[^}}]*)(?P<tail>\}};)"


def shipped(src):
    """The defaults that this tool writes, as they stand in the model's text src: {parameter: value} and
    {table: [values, H then M then L]}."""
    params = {m["name"]: float(m["value"]) for m in re.finditer(param_re(r"\w+"), src)}
    tables = {}
    for name in TABLES:
        m = [t["values"] for t in re.finditer(table_re(name), src)]
        if len(m) != 1:
            raise ValueError(f"table {name} is not in the model once")
        tables[name] = [float(x) for x in m[0].replace("\n", " ").split(",")]
    return params, tables


def main(run, what):
    run = Path(run)
    params = dict(re.findall(r"^\.(\w+)\(([-+0-9.eE]+)\),?$", (run / "model_params.svh").read_text(), re.M))
    rows = [[float(x) for x in ln.split()] for ln in (run / "curves.txt").read_text().split("\n") if ln.strip()]
    if not params or len(rows) != 17 or any(len(r) != 16 for r in rows):
        sys.exit(f"model_defaults: {run} holds no model bench run (17 rows of 16 numbers, named parameters)")
    src = MODEL.read_text()
    for name, value in params.items():
        src, n = re.subn(param_re(name), rf"\g<head>{float(value):.4e}", src)
        if n != 1:
            sys.exit(f"model_defaults: parameter {name} is not in {MODEL} once")
    for t, name in enumerate(TABLES):
        values = [r[1 + 3 * t + k] for k in range(3) for r in rows]          # H, then M, then L
        lines = [", ".join(f"{v:.4e}" for v in values[i:i + 8]) for i in range(0, len(values), 8)]
        body = (",\n" + " " * 16).join(lines)
        src, n = re.subn(table_re(name), lambda m: m["head"] + body + m["tail"], src)
        if n != 1:
            sys.exit(f"model_defaults: table {name} is not in {MODEL} once")
    src, n = re.subn(r"(      // the model bench's tables at typ \(tt, 1\.2 V, 27 C\)).*", lambda m: m.group(1) + ": " + what, src)
    if n != 1:
        sys.exit(f"model_defaults: the tables' comment is not in {MODEL} once")
    MODEL.write_text(src)
    print(f"model_defaults: {len(params)} parameters and {len(TABLES)} tables from {run}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 tools/model_defaults.py RUN_FOLDER 'WHAT RAN'")
    main(sys.argv[1], sys.argv[2])
