"""Filter model at one corner"""

import math

import numpy as np

from . import equations, positions, response, tap

STEP = 50e6
STOP = 25e9
TIME_STEP = 0.5e-12
GAIN_FREQUENCY = 2e9
CELLS = ["dtf_tapcore"] + ["dtf_tap"] * 4


class Model:
    """Tap blocks, loaded lines and source spectrum of the corner that the run's header sets."""

    def __init__(self, times, values):
        self.frequencies = response.frequency_grid(STEP, STOP)
        blocks = {cell: tap.characterise(cell) for cell in sorted(set(CELLS))}
        spectra = {cell: tap.spectra(cell, self.frequencies) for cell in sorted(set(CELLS))}
        self.blocks = [blocks[cell] for cell in CELLS]
        self.spectra = [spectra[cell] for cell in CELLS]
        self.exponent = self.blocks[0]["exponent"]
        self.gates, self.drains = positions.transfers(self.blocks, self.frequencies)
        self.transresistances, self.transfers, self.term_code = positions.factors(self.blocks)

        # in_n carries the same pulse negated, so the differential source is twice in_p's
        self.source = 2 * response.source_spectrum(times, values, self.frequencies)
        self.index = int(np.argmin(np.abs(self.frequencies - GAIN_FREQUENCY)))

    def weights(self, codes, trims=None):
        trims = trims or [tap.NOMINAL_TRIM] * len(codes)
        if len(codes) != len(CELLS) or len(trims) != len(CELLS):
            raise ValueError(f"one code and one trim per tap, {len(CELLS)} of each, are needed")
        weights = []
        for code, trim, block in zip(codes, trims, self.spectra):
            ratio = response.current_ratio(block["trims"], block["steered"], trim, block["nominal_trim"])
            weights.append(response.weight(code, block["unit"], block["off"], ratio, self.exponent))
        return weights

    def pulse(self, codes, trims=None):
        """Differential output on the model's time grid over one period of the frequency grid."""
        spectrum = response.output_spectrum(self.source, self.gates, self.weights(codes, trims), self.drains)
        return response.waveform(self.frequencies, spectrum, TIME_STEP)

    def gains(self, code):
        """|H_k w_k Z_k| at 2 GHz of each tap alone at the code."""
        weights = self.weights([code] * len(CELLS))
        return [abs(gate[self.index] * weight[self.index] * drain[self.index])
                for gate, weight, drain in zip(self.gates, weights, self.drains)]

    def currents(self, code):
        """Each tap's steered current at the code and the nominal trim."""
        return [block["steered"][block["trims"].index(block["nominal_trim"])] * code / 7 for block in self.spectra]

    def noise(self, codes, band):
        """Integrated differential output noise over the band, from .noise of the tap blocks and the lines."""
        weights = self.weights(codes)
        line = positions.line_noise(self.blocks, [abs(weight[self.index]) for weight in weights], self.frequencies)
        taps = [response.tap_noise(code, block["noise_off"], block["noise_full"])
                for code, block in zip(codes, self.spectra)]
        return response.integrated(self.frequencies, response.output_noise(line, self.drains, taps), *band)


def alone(position, code):
    """Codes with one tap (1 to 5) at the code and the others at 0."""
    if position not in range(1, len(CELLS) + 1):
        raise ValueError(f"tap {position!r} is not a tap from 1 to {len(CELLS)}")
    return [code if index == position else 0 for index in range(1, len(CELLS) + 1)]


def spreads(gains, currents, transresistances, transfers, exponent, sensitivities, count, seed, ceiling=math.inf):
    """Untrimmed and trimmed gain spread in dB for each of count mismatch draws."""
    before, after = [], []
    for current_offsets, gm_offsets in zip(*response.draws(sensitivities, len(gains), count, seed)):
        untrimmed, trimmed = response.trimmed_gains(gains, currents, transresistances, transfers, exponent,
                                                    current_offsets, gm_offsets, ceiling)
        before.append(equations.spread_db(untrimmed))
        after.append(equations.spread_db(trimmed))
    return np.array(before), np.array(after)
