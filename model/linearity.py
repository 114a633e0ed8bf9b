import numpy as np

from .spice import ModelError

# Third-order intermodulation by a Volterra series on the switched network. The first-order solution gives
# the transconductor's input (inp) and output (xp) voltages and the switch voltages over one period of the
# tone spacing. Second-order currents of the transconductor are common mode, and their voltages at the beat and
# sum frequencies come from the common-mode network. That includes the virtual supply vgm, which both
# transconductors' vdd pins share: their second-order supply currents flow into it, and its impedance at the
# beat is the clamp's, not the MIM's. The third-order currents, from the cubic terms and from the second-order
# voltages mixing with the first-order ones, are then carried to the IF like any other source.


class Grid:
    """Time samples over one period of the tone spacing, which holds whole LO periods."""

    def __init__(self, spacing, lo, per_period=64):
        ratio = lo / spacing
        if abs(ratio - round(ratio)) > 1e-6:
            raise ModelError("the LO frequency must be a whole multiple of the tone spacing")
        self.spacing, self.lo, self.ratio = spacing, lo, int(round(ratio))
        self.count = self.ratio * per_period
        self.time = np.arange(self.count) / (self.count * spacing)

    def bin(self, frequency):
        return int(round(frequency / self.spacing)) % self.count

    def waveform(self, lines):
        """Real waveform from complex amplitudes of its positive-frequency lines, {frequency: amplitude}."""
        spectrum = np.zeros(self.count, dtype=complex)
        for frequency, amplitude in lines.items():
            if frequency == 0:
                spectrum[0] += amplitude.real
                continue
            spectrum[self.bin(frequency)] += amplitude
            spectrum[self.bin(-frequency)] += np.conj(amplitude)
        return np.real(np.fft.ifft(spectrum) * self.count)

    def spectrum(self, samples):
        return np.fft.fft(samples) / self.count


def cubic_intercept(g1, g3):
    """Input amplitude at the third-order intercept of i = g1 v + g3 v^3: sqrt(4/3 |g1/g3|)."""
    if g3 == 0:
        raise ModelError("no third-order term")
    return np.sqrt(4 / 3 * abs(g1 / g3))


def intercept_dbm(input_dbm, fundamental, product):
    if fundamental <= 0 or product <= 0:
        raise ModelError("a tone of zero amplitude")
    return input_dbm + 10 * np.log10(fundamental / product)


def available_dbm(differential_amplitude, source_ohms=50.0):
    return 10 * np.log10(differential_amplitude**2 / (8 * source_ohms) / 1e-3)


def polynomial(g, vi, vo, vs, order):
    """Terms of one total order of a transconductor current: sum of g[a, b, c] vi^a vo^b vs^c with a + b + c = order."""
    return sum(g[a, b, order - a - b] * vi**a * vo**b * vs ** (order - a - b)
               for a in range(order + 1) for b in range(order + 1 - a))


class Volterra:
    """Two-tone intermodulation of the folded mixer through its solved switched network."""

    def __init__(self, core, transconductor, supply, switch_lop, switch_lon, spacing, lo):
        """transconductor, supply: [a, b, c], currents out of the out port and out of the vdd pin per vi^a vo^b vs^c.
        switch_lop, switch_lon: [phase, m, n], current of a whole switch from its source-node terminal (vy^m)
        to its IF terminal (vi^n) at each LO phase, for the switches on lop and on lon."""
        self.core = core
        self.g = np.asarray(transconductor)
        self.s = np.asarray(supply)
        if self.g.shape != (4, 4, 4) or self.s.shape != (4, 4, 4):
            raise ModelError("the transconductor surfaces must be cubic in vi, vo and vs")
        self.grid = Grid(spacing, lo)
        self.dm, self.cm = core.networks["dm"], core.networks["cm"]
        phase = (self.grid.time * lo) % 1.0
        count = len(switch_lop)
        position = phase * count - 0.5

        def periodic(values):
            values = np.asarray(values)
            return np.interp(position, np.arange(-1, count + 1), np.concatenate([[values[-1]], values, [values[0]]]))

        self.lop = {(m, n): periodic(np.asarray(switch_lop)[:, m, n]) for m in range(4) for n in range(4) if 2 <= m + n <= 3}
        self.lon = {(m, n): periodic(np.asarray(switch_lon)[:, m, n]) for m in range(4) for n in range(4) if 2 <= m + n <= 3}

    @staticmethod
    def terminal(coefficients, vy, vi, order):
        return sum(coefficients[(m, order - m)] * vy**m * vi ** (order - m) for m in range(order + 1))

    @staticmethod
    def crossed(coefficients, vy, vi, vy2, vi2):
        """Third-order part of the quadratic terms when second-order voltages add to both terminals."""
        return (2 * coefficients[(2, 0)] * vy * vy2 + coefficients[(1, 1)] * (vy * vi2 + vy2 * vi)
                + 2 * coefficients[(0, 2)] * vi * vi2)

    def first_order(self, base, emf):
        """Port, inner and pin voltages of one tone at f_lo + base, complex amplitude emf of the differential EMF."""
        network = self.dm
        frequency = network.frequencies(base)
        rf = network.index(1)
        injection = np.zeros((2, len(frequency)), dtype=complex)
        injection[:, rf] = self.core.source("r", frequency[rf]) * emf
        ports = network.solve(base, injection)
        drive = np.zeros(len(frequency), dtype=complex)
        drive[rf] = emf
        inner = {}
        for node in ("x", "in", "pin"):
            inner[node] = (self.core.inner("r", node, frequency) * drive + self.core.inner("y", node, frequency) * ports[0]
                           + self.core.inner("i", node, frequency) * ports[1])
        return frequency, ports, inner

    @staticmethod
    def add(lines, frequency, values):
        """Fold lines at negative frequencies onto positive ones, as the conjugate, and add them up.

        At base 0 the negative lines are the conjugates of the positive ones and are skipped."""
        at_zero = np.any(frequency == 0)
        for f, v in zip(frequency, values):
            if f < 0 and at_zero:
                continue
            key, value = (float(f), v) if f >= 0 else (float(-f), np.conj(v))
            lines[key] = lines.get(key, 0) + value

    def solve_lines(self, network, sources, ports_spectrum, bases):
        """Voltages of ports and inner nodes, base by base, for currents into inner nodes (sources: pairs of the
        copy that injects them and the FFT of the current) and into the two ports (ports_spectrum, two FFTs)."""
        result = {"y": {}, "i": {}, "x": {}, "in": {}, "s": {}}
        for base in bases:
            frequency = network.frequencies(base)
            bins = [self.grid.bin(f) for f in frequency]
            injection = ports_spectrum[:, bins].astype(complex)
            for copy, spectrum in sources:
                injection = injection + self.core.source(copy, frequency) * spectrum[bins]
            ports = network.solve(base, injection)
            for node in ("x", "in", "s"):
                values = self.core.inner("yc", node, frequency) * ports[0] + self.core.inner("ic", node, frequency) * ports[1]
                for copy, spectrum in sources:
                    values = values + self.core.inner(copy, node, frequency) * spectrum[bins]
                self.add(result[node], frequency, values)
            self.add(result["y"], frequency, ports[0])
            self.add(result["i"], frequency, ports[1])
        return result

    def third_order(self, tones, emf, outputs):
        """First-order IF outputs (complex, differential) of each tone, their pin amplitudes, and the complex
        differential IF output of the third-order terms at each base in outputs."""
        waves, pins, fundamentals = {"x": {}, "in": {}, "y": {}, "i": {}}, [], []
        for base in tones:
            frequency, ports, inner = self.first_order(base, emf)
            for node in ("x", "in"):
                self.add(waves[node], frequency, inner[node])
            self.add(waves["y"], frequency, ports[0])
            self.add(waves["i"], frequency, ports[1])
            pins.append(abs(inner["pin"][self.dm.index(1)]) * 2)
            fundamentals.append(ports[1][self.dm.index(0)] * 4)
        vi, vo = self.grid.waveform(waves["in"]), self.grid.waveform(waves["x"])
        vy, vif = self.grid.waveform(waves["y"]), self.grid.waveform(waves["i"])

        # The first-order solution is differential, and vgm is common to both halves, so vgm is taken at AC
        # ground at the tones and every LO harmonic, as the differential half circuit takes it for the gain and
        # the noise.
        vs = 0.0

        # SECOND ORDER, COMMON MODE
        bases = sorted({abs(a - b) for a in tones for b in tones} | {a + b for a in tones for b in tones})
        quadratic = self.grid.spectrum(polynomial(self.g, vi, vo, vs, 2))
        supply = self.grid.spectrum(2 * polynomial(self.s, vi, vo, vs, 2))  # both halves feed vgm
        # A switch on lon sees its IF terminal on ifn, which carries -vi
        switched = self.terminal(self.lop, vy, vif, 2) + self.terminal(self.lon, vy, -vif, 2)
        switched = self.grid.spectrum(switched)
        common = self.solve_lines(self.cm, (("xc", quadratic), ("sc", supply)), np.array([-switched, switched]), bases)
        vi2, vo2, vs2 = (self.grid.waveform(common[node]) for node in ("in", "x", "s"))
        vy2, vif2 = self.grid.waveform(common["y"]), self.grid.waveform(common["i"])
        self.supply_peak_v = float(np.max(np.abs(vs2)))

        # THIRD ORDER, DIFFERENTIAL
        g = self.g
        cubic = polynomial(g, vi, vo, vs, 3)
        mixed = 2 * g[2, 0, 0] * vi * vi2 + g[1, 1, 0] * (vi * vo2 + vi2 * vo) + 2 * g[0, 2, 0] * vo * vo2
        mixed = mixed + (g[1, 0, 1] * vi + g[0, 1, 1] * vo) * vs2
        transconductor = self.grid.spectrum(cubic + mixed)
        switch_a = self.grid.spectrum(self.terminal(self.lop, vy, vif, 3) + self.crossed(self.lop, vy, vif, vy2, vif2))
        switch_b = self.grid.spectrum(self.terminal(self.lon, vy, -vif, 3) + self.crossed(self.lon, vy, -vif, vy2, vif2))
        results = []
        for base in outputs:
            network = self.dm
            frequency = network.frequencies(base)
            bins = [self.grid.bin(f) for f in frequency]
            injection = self.core.source("x", frequency) * transconductor[bins]
            injection += np.array([-switch_a[bins] - switch_b[bins], switch_a[bins] - switch_b[bins]])
            ports = network.solve(base, injection)
            results.append(ports[1][network.index(0)] * 4)
        return pins, fundamentals, results

    def products(self, first, second, emf):
        """Output amplitudes of both fundamentals and both third-order products, and the pin amplitude of a tone."""
        pins, fundamentals, products = self.third_order((first, second), emf, (2 * first - second, 2 * second - first))
        return pins, [abs(value) for value in fundamentals], [abs(value) for value in products]

    def compressed_gain(self, base, emf):
        """Conversion gain in dB of one tone with its third-order term at the fundamental, and without it."""
        pins, fundamentals, results = self.third_order((base,), emf, (base,))
        return (20 * np.log10(abs(fundamentals[0] + results[0]) / pins[0]), 20 * np.log10(abs(fundamentals[0]) / pins[0]),
                available_dbm(pins[0]))

    def intercepts(self, first, second, emf):
        """IIP3 in dBm of the lower and the upper product, each against the fundamental next to it."""
        pins, outputs, products = self.products(first, second, emf)
        input_dbm = available_dbm(pins[0])
        return (intercept_dbm(input_dbm, outputs[0], products[0]), intercept_dbm(input_dbm, outputs[1], products[1]))


def worse(low, high):
    """The row takes the worse of the two third-order products."""
    return min(low, high)


def magnitude_error(model, transistor):
    return abs(model - transistor)
