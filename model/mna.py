"""Small-signal nodal analysis for the TIA macro-model."""

import numpy as np


class Circuit:
    """Linear circuit solved by nodal analysis at a set of frequencies.

    Node "0" is ground. Elements are admittance functions of the complex
    frequency s, so one circuit serves every frequency. The circuit is the
    differential half circuit: a crossed element connects a node to the
    opposite-phase copy of another, which the half circuit sees as -v.
    """

    def __init__(self):
        self.nodes = {"0": None}
        self.elements = []
        self.sources = {}

    def node(self, name):
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes) - 1
        return self.nodes[name]

    def admittance(self, a, b, y):
        self.node(a), self.node(b)
        self.elements.append(("y", a, b, y, None))

    def resistor(self, a, b, r):
        self.admittance(a, b, lambda s, g=1.0 / r: g + 0 * s)

    def capacitor(self, a, b, c):
        self.admittance(a, b, lambda s, c=c: s * c)

    def crossed(self, a, b, y, name=None):
        """Admittance y(s) from node a to the opposite-phase copy of node b.

        Named, its a side can be driven by a test variable in place of -v(b)
        to break a loop there, while b keeps its load.
        """
        self.node(a), self.node(b)
        self.elements.append(("x", a, b, y, name))

    def vccs(self, out, ctrl_p, ctrl_n, gm, name=None):
        """Current gm * (v(ctrl_p) - v(ctrl_n)) injected into node out."""
        for n in (out, ctrl_p, ctrl_n):
            self.node(n)
        self.elements.append(("g", out, (ctrl_p, ctrl_n), gm, name))

    def current(self, node, amplitude=1.0):
        self.node(node)
        self.sources[node] = self.sources.get(node, 0) + amplitude

    def _matrices(self, s, broken):
        size = len(self.nodes) - 1
        y = np.zeros((size, size), dtype=complex)
        rhs = np.zeros(size, dtype=complex)
        found = False
        if broken is None:
            for n, amp in self.sources.items():
                if self.nodes[n] is not None:
                    rhs[self.nodes[n]] += amp
        for kind, a, b, value, name in self.elements:
            if kind == "g":
                out = self.nodes[a]
                if out is None:
                    continue
                if name is not None and name == broken:
                    rhs[out] += value
                    found = True
                    continue
                for ctrl, sign in zip(b, (1.0, -1.0)):
                    index = self.nodes[ctrl]
                    if index is not None:
                        y[out, index] -= sign * value
                continue
            admittance = value(s)
            ia, ib = self.nodes[a], self.nodes[b]
            if kind == "y":
                if ia is not None:
                    y[ia, ia] += admittance
                if ib is not None:
                    y[ib, ib] += admittance
                if ia is not None and ib is not None:
                    y[ia, ib] -= admittance
                    y[ib, ia] -= admittance
                continue
            # crossed: current leaving a is y (v(a) + v(b)), and likewise for b
            if ia is not None:
                y[ia, ia] += admittance
                if name is not None and name == broken:
                    rhs[ia] += admittance
                    found = True
                elif ib is not None:
                    y[ia, ib] += admittance
            if ib is not None:
                y[ib, ib] += admittance
                if ia is not None:
                    y[ib, ia] += admittance
        return y, rhs, found

    def solve(self, freqs, broken=None):
        """Node voltages, one row per frequency.

        With broken naming a vccs or crossed element, its control is a unit
        test variable and the independent sources are off.
        """
        freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
        rows = []
        for f in freqs:
            y, rhs, found = self._matrices(2j * np.pi * f, broken)
            if broken is not None and not found:
                raise KeyError(f"no element named {broken!r}")
            rows.append(np.linalg.solve(y, rhs))
        return np.array(rows)

    def voltage(self, solution, node):
        index = self.nodes[node]
        if index is None:
            return np.zeros(solution.shape[0], dtype=complex)
        return solution[:, index]

    def loop_gain(self, freqs, name):
        """Return ratio of a named vccs or crossed element.

        The loop is broken at the element's control. Negative feedback gives
        a positive real loop gain at low frequency.
        """
        solution = self.solve(freqs, broken=name)
        for kind, a, b, value, element_name in self.elements:
            if element_name != name:
                continue
            if kind == "g":
                control = self.voltage(solution, b[0]) - self.voltage(solution, b[1])
            else:
                control = -self.voltage(solution, b)
            return -control
        raise KeyError(f"no element named {name!r}")
