"""One design attempt of the fast paths: the qfg variant sized with the attempt's [fast_path]
values, its netlist built and edited as the attempt says, and run.py over it."""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
ATTEMPTS = Path(__file__).resolve().parent / "attempts.toml"


def attempt(name):
    found = [a for a in tomllib.loads(ATTEMPTS.read_text())["attempt"] if a["name"] == name]
    if len(found) != 1:
        sys.exit(f"attempt.py: {ATTEMPTS} holds no single attempt named {name!r}")
    return found[0]


def design_text(changes):
    """The design file with each changed [fast_path] key written at the table's end."""
    text = (ROOT / "designs" / "ldo.toml").read_text()
    head, tail = text.split("\n[fast_path]\n", 1)
    lines = tail.splitlines()
    for key, value in changes.items():
        if isinstance(value, dict):
            value = "{" + ", ".join(f"{k} = {v!r}" for k, v in value.items()) + "}"
        elif isinstance(value, float) or isinstance(value, int):
            value = repr(value)
        count = len([line for line in lines if re.match(rf"{key}\s*=", line)])
        if count != 1:
            sys.exit(f"attempt.py: [fast_path] has {count} lines for {key}")
        lines = [f"{key} = {value}" if re.match(rf"{key}\s*=", line) else line for line in lines]
    return head + "\n[fast_path]\n" + "\n".join(lines) + "\n"


def run(command, cwd):
    print("+", " ".join(map(str, command)), flush=True)
    subprocess.run(command, cwd=cwd, check=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name")
    parser.add_argument("outdir", type=Path)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    spec = attempt(args.name)
    out = args.outdir.resolve()
    if out.exists() and any(out.iterdir()):
        sys.exit(f"attempt.py: {out} is not empty")

    # the design file and what it names, beside each other as in the project
    project = out / "project"
    (project / "designs").mkdir(parents=True)
    (project / "signoff").mkdir()
    shutil.copy(ROOT / "designs" / "resistor_mismatch.toml", project / "designs")
    shutil.copy(ROOT / "signoff" / "ldo.limits.toml", project / "signoff")
    design = project / "designs" / "ldo.toml"
    design.write_text(design_text(spec.get("fast_path", {})))

    python = sys.executable
    build = out / "build"
    run([python, "-m", "amatchsizer", "sizing", design, ROOT / "build" / "tables", build, "--variant", "qfg"],
        ROOT)
    run([python, "-m", "amatchsizer", "schematic", build / "sizing.json", build / "schematic"], ROOT)
    netlist = build / "schematic" / "ldo.spice"
    edits = spec.get("edit", [])
    patterns = spec.get("sub", [])
    if edits or patterns:
        text = netlist.read_text()
        for sub in patterns:
            text, count = re.subn(sub["pattern"], sub["replace"], text, flags=re.MULTILINE)
            if count == 0:
                sys.exit(f"attempt.py: {netlist} holds no line that {sub['pattern']!r} matches")
        for edit in edits:
            if text.count(edit["old"]) != 1:
                sys.exit(f"attempt.py: {netlist} holds {text.count(edit['old'])} copies of {edit['old']!r}")
            text = text.replace(edit["old"], edit["new"])
        netlist = build / "ldo_edited.spice"
        netlist.write_text(text)
    removed = spec.get("remove", [])
    if removed:
        lines = netlist.read_text().splitlines()
        kept = [line for line in lines if not any(re.match(rf"X{name}(_\d+)?\s", line) for name in removed)]
        if len(lines) - len(kept) < len(removed):
            sys.exit(f"attempt.py: {netlist} lacks one of {removed}")
        netlist = build / "ldo_edited.spice"
        netlist.write_text("\n".join(kept) + "\n")
    narrow = [word for group in spec.get("only", []) for word in ("--only", group)]
    narrow += ["--corners", ",".join(spec["corners"])] if "corners" in spec else []
    run([python, ROOT / "studies" / "fast_paths" / "run.py", netlist, ROOT / "build" / "qfg" / "benches",
         out / "run", "--workers", str(args.workers), "--hold", "x1.qg", *narrow], ROOT)


if __name__ == "__main__":
    main()
