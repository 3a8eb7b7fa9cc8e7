import ast
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("dqslice", "tb")


def module_name(path):
    path = Path(path).relative_to(ROOT)
    return path.stem if path.parts[0] == "benches" else ".".join(path.with_suffix("").parts)


def imported(path, known):
    """Project modules that a file imports anywhere in it, functions included, by their full names."""
    name = module_name(path)
    package = name.rsplit(".", 1)[0] if "." in name else ""
    found = set()
    for node in ast.walk(ast.parse(Path(path).read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = package.split(".")[: len(package.split(".")) - node.level + 1]
                base = ".".join(parent + ([base] if base else []))
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in known else base for alias in node.names]
        else:
            continue
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def project_graph():
    files = [path for package in PACKAGES for path in sorted((ROOT / package).glob("*.py"))]
    files += sorted((ROOT / "benches").glob("*.py"))
    known = {module_name(path) for path in files} | set(PACKAGES)
    return {module_name(path): imported(path, known) for path in files}


def circles(graph):
    """Every module that lies on a circle of imports, found by depth-first search."""
    found, state = set(), {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                found.update(trail[trail.index(target):] + [node])
            elif target not in state:
                visit(target, trail + [target])
        state[node] = "done"

    for node in sorted(graph):
        if node not in state:
            visit(node, [node])
    return found


def test_the_library_imports_nothing_from_the_testbench_or_the_benches():
    graph = project_graph()
    climbs = {name: sorted(target for target in targets if not target.startswith("dqslice"))
              for name, targets in graph.items() if name.startswith("dqslice.")}
    assert {name: targets for name, targets in climbs.items() if targets} == {}


def test_the_import_graph_has_no_circle():
    assert circles(project_graph()) == set()


def test_the_graph_reader_sees_a_climb_and_a_circle(tmp_path, monkeypatch):
    package = tmp_path / "dqslice"
    package.mkdir()
    (package / "low.py").write_text("def f():\n    from tb import runner\n    from . import high\n")
    (package / "high.py").write_text("from .low import f\n")
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "runner.py").write_text("")
    (tmp_path / "benches").mkdir()
    monkeypatch.setattr(sys.modules[__name__], "ROOT", tmp_path)
    graph = project_graph()
    assert graph["dqslice.low"] == {"tb.runner", "dqslice.high"}
    assert graph["dqslice.high"] == {"dqslice.low"}
    assert circles(graph) == {"dqslice.low", "dqslice.high"}
    assert circles({"a": {"b"}, "b": {"c"}, "c": set()}) == set()


def test_the_dqs_bench_and_the_code_stepping_run_share_the_library_deck():
    graph = project_graph()
    assert "dqslice.dqs" in graph["dqslice.codestep"]
    assert "dqslice.dqs" in graph["dqs_bench"]
