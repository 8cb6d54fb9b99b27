# The model's files import one another in floors, with no circle, counting imports inside functions too
import ast
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")


def model_imports():
    """Each model file's name and the model files it imports anywhere in its text."""
    names = {name[:-3] for name in os.listdir(MODEL) if name.endswith(".py")}
    graph = {}
    for name in names:
        with open(os.path.join(MODEL, name + ".py")) as handle:
            tree = ast.parse(handle.read())
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found.update(alias.name.split(".")[0] for alias in node.names)
            elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
                found.add(node.module.split(".")[0])
        graph[name] = sorted(found & names - {name})
    return graph


def circle(graph):
    """One circle of imports as a list of names, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in graph[name]:
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_finds_a_circle():
    assert circle({"a": ["b"], "b": ["c"], "c": ["a"]}) == ["a", "b", "c", "a"]
    assert circle({"a": ["b", "c"], "b": ["c"], "c": []}) is None


def test_model_has_no_circle():
    graph = model_imports()
    assert {"behaviour", "logic_bench", "cosim"} <= set(graph)
    assert "logic_bench" not in graph["behaviour"]
    found = circle(graph)
    assert found is None, " imports ".join(found)
