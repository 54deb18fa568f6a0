# ------------------------------------------------------------------
# noise.py : input-referred noise of the path in the receive band
# ------------------------------------------------------------------

import math
from dataclasses import dataclass

from kantri import delay, sizes, stage, tables
from kantri.stage import BOLTZMANN, EquationError

BAND = (1e6, 3e6)


@dataclass
class Noise:
    total: float
    stages: list
    thermal: float
    flicker: float


def band_power(density_low, density_high, band=BAND):
    """Integral over the band of a flicker density given at 1 MHz and 3 MHz, in V^2 or A^2."""
    low, high = band
    if not density_low > 0 < density_high:
        raise EquationError("a flicker density that is not positive")
    slope = math.log(density_low / density_high) / math.log(tables.NOISE_FREQUENCIES[1] / tables.NOISE_FREQUENCIES[0])
    reference = tables.NOISE_FREQUENCIES[0]
    if abs(slope - 1) < 1e-6:
        return density_low * reference * math.log(high / low)
    return density_low * reference ** slope * (high ** (1 - slope) - low ** (1 - slope)) / (1 - slope)


def stage_noise(where, point, pair, table, band=BAND):
    """Differential input-referred noise power of one stage over the band: pair and loads."""
    vsg, vsd, vsb = point.source - point.gate, point.source - point.node, where.vdd - point.source
    bias = (pair["w"], pair["l"], vsg, vsd, vsb)
    thermal = pair["units"] * table.noise("thermal", *bias) + 4 * BOLTZMANN * (where.temp + 273.15) / point.load
    flicker = pair["units"] * band_power(table.noise("flicker_1meg", *bias), table.noise("flicker_3meg", *bias), band)
    width = band[1] - band[0]
    # Both sides, each referred to its own gate
    return 2 * thermal * width / point.gm ** 2, 2 * flicker / point.gm ** 2


def path(where, sizes_path=stage.SIZES, folder=tables.FOLDER, band=BAND):
    """RMS noise at the input over the band from stages 1 to 3, each referred through the gains ahead.

    The converter comes after A1 A2 A3 and is left out. Cin divides the input
    onto stage 1's gates, and Cc and Cc3 divide each stage onto the next.
    """
    if not 0 < band[0] < band[1]:
        raise EquationError(f"band {band} is not a frequency range")
    found = delay.path_points(where, sizes_path, folder)
    table = tables.load("pfet_01v8_lvt", where.process, where.temp, folder)
    preamp = sizes.load(sizes_path, "ec_preamp")
    groups = sizes.load(sizes_path, "ec_path")
    pairs = [preamp["pair"], groups["stage2_pair"], groups["stage3_pair"]]

    cin = stage.mim(preamp["cin"], where.passive)
    gate = pairs[0]["units"] * table.lookup("cgg", pairs[0]["w"], pairs[0]["l"], found.points[0].source
                                            - found.points[0].gate, found.points[0].source - found.points[0].node,
                                            where.vdd - found.points[0].source)
    gain = cin / (cin + gate)
    thermal = flicker = 0.0
    shares = []
    for index, (point, pair) in enumerate(zip(found.points, pairs)):
        own_thermal, own_flicker = stage_noise(where, point, pair, table, band)
        thermal += own_thermal / gain ** 2
        flicker += own_flicker / gain ** 2
        shares.append((own_thermal + own_flicker) / gain ** 2)
        gain *= point.gain * found.coupling[index]
    return Noise(math.sqrt(thermal + flicker), [math.sqrt(share) for share in shares], math.sqrt(thermal),
                 math.sqrt(flicker))
