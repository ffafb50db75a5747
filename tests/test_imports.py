"""Design review C7's layout: the model imports no bench, and no file edits the import path."""

import ast
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def python_files():
    out = subprocess.run(["git", "ls-files", "*.py"], cwd=ROOT, capture_output=True, text=True,
                         check=True).stdout.split()
    assert out, "git lists no Python file"
    return [ROOT / f for f in out if (ROOT / f).is_file()]


def imported(path):
    names = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names += [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names.append(node.module)
    return names


def test_the_model_imports_no_bench():
    files = sorted((ROOT / "model").glob("*.py"))
    assert files
    bad = [(f.name, n) for f in files for n in imported(f)
           if n.split(".")[0] in ("benches", "tests")]
    assert not bad, bad


def test_no_file_edits_the_import_path():
    bad = []
    for f in python_files():
        tree = ast.parse(f.read_text(), filename=str(f))
        for node in ast.walk(tree):
            if (isinstance(node, ast.Attribute) and node.attr == "path"
                    and isinstance(node.value, ast.Name) and node.value.id == "sys"):
                bad.append(f"{f.relative_to(ROOT)}:{node.lineno}")
    assert not bad, bad
