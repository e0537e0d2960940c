"""Signal-flow graphs and Mason's gain formula."""

from itertools import combinations

import sympy


class Graph:
    """A signal-flow graph: nodes joined by branches with sympy gains."""

    def __init__(self):
        self.nodes = []
        self.branches = {}

    def add(self, source, target, gain):
        for node in (source, target):
            if node not in self.nodes:
                self.nodes.append(node)
        key = (source, target)
        self.branches[key] = self.branches.get(key, 0) + sympy.sympify(gain)

    def successors(self, node):
        return [t for (s, t) in self.branches if s == node]

    def path_gain(self, nodes, closed=False):
        pairs = list(zip(nodes, nodes[1:]))
        if closed:
            pairs.append((nodes[-1], nodes[0]))
        gain = sympy.Integer(1)
        for pair in pairs:
            gain *= self.branches[pair]
        return gain

    def forward_paths(self, source, sink):
        paths = []

        def walk(path):
            node = path[-1]
            if node == sink:
                paths.append(list(path))
                return
            for nxt in self.successors(node):
                if nxt not in path:
                    walk(path + [nxt])

        walk([source])
        return paths

    def loops(self):
        # each simple cycle once, started at its lowest-indexed node
        order = {node: i for i, node in enumerate(self.nodes)}
        found = []

        def walk(start, path):
            for nxt in self.successors(path[-1]):
                if nxt == start:
                    found.append(list(path))
                elif order[nxt] > order[start] and nxt not in path:
                    walk(start, path + [nxt])

        for start in self.nodes:
            walk(start, [start])
        return found

    def determinant(self, loops):
        """1 - sum(L) + sum(non-touching pairs) - ... over the given loops."""
        delta = sympy.Integer(1)
        gains = [self.path_gain(loop, closed=True) for loop in loops]
        sets = [set(loop) for loop in loops]
        for size in range(1, len(loops) + 1):
            term = 0
            for group in combinations(range(len(loops)), size):
                members = [sets[i] for i in group]
                if any(a & b for a, b in combinations(members, 2)):
                    continue
                product = sympy.Integer(1)
                for i in group:
                    product *= gains[i]
                term += product
            if term == 0 and size > 1:
                break
            delta += (-1) ** size * term
        return delta

    def transfer(self, source, sink):
        """Mason's gain formula: sum(P_k Delta_k) / Delta."""
        loops = self.loops()
        delta = self.determinant(loops)
        numerator = 0
        for path in self.forward_paths(source, sink):
            untouched = [loop for loop in loops if not set(loop) & set(path)]
            numerator += self.path_gain(path) * self.determinant(untouched)
        if not numerator:
            raise ValueError(f"no forward path from {source} to {sink}")
        return sympy.simplify(numerator / delta)
