"""Import circles of the library, read from its source: every import statement, those inside functions too."""
import ast
import sys
from pathlib import Path

PACKAGE = "myskyclassdcells"


class StructureError(RuntimeError):
    pass


def modules(root):
    """Dotted name to file of every module of the package under root."""
    found = {}
    for path in sorted((Path(root) / PACKAGE).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        name = ".".join(parts[:-1] if parts[-1] == "__init__" else parts)
        found[name] = path
    if not found:
        raise StructureError(f"no module of {PACKAGE} under {root}")
    return found


def imports(name, path, known):
    """Modules of known that the module imports, with every package on the way to them."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    edges = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        targets = []
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [base] + [f"{base}.{alias.name}" for alias in node.names]
        for target in targets:
            parts = target.split(".")
            for end in range(1, len(parts) + 1):
                prefix = ".".join(parts[:end])
                if prefix in known and prefix != name:
                    edges.add(prefix)
    return edges


def class_homes(root):
    """Module names of every class of the package, by class name."""
    homes = {}
    for name, path in modules(root).items():
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ClassDef):
                homes.setdefault(node.name, []).append(name)
    return homes


def unit(name, packages):
    """A module, or the subpackage that holds it when packages is true."""
    parts = name.split(".")
    return ".".join(parts[:2]) if packages and len(parts) > 2 else name


def circles(root, packages=False):
    """Groups of modules (or of subpackages and top-level modules) that import each other."""
    known = modules(root)
    graph = {}
    for name, path in known.items():
        edges = graph.setdefault(unit(name, packages), set())
        edges.update(unit(target, packages) for target in imports(name, path, known))
    for name in list(graph):
        graph[name] -= {name, PACKAGE}
    index, low, stack, on, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on.add(node)
        for nxt in sorted(graph[node]):
            if nxt not in index:
                visit(nxt)
                low[node] = min(low[node], low[nxt])
            elif nxt in on:
                low[node] = min(low[node], index[nxt])
        if low[node] == index[node]:
            group = []
            while True:
                top = stack.pop()
                on.discard(top)
                group.append(top)
                if top == node:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    sys.setrecursionlimit(10000)
    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


def main(argv):
    root = argv[1] if len(argv) > 1 else "."
    result = circles(root) + circles(root, packages=True)
    for group in result:
        print("circle:", " ".join(group))
    print(f"{len(result)} circles")
    return 1 if result else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
