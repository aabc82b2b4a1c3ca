"""Behavioural model of the converter, with its parameters taken from block runs at one corner.

While it holds, X keeps its sampled charge, so a trial moves it by

    V_X - V_CM = sum_k w_k (V_k - V_k,sample) / C_X

over every plate k: the ten DAC plates, DRVS under the sensor and the offset capacitor, DRVR
under the reference, and the four trim plates. w_k is the charge that plate k pushes into X per volt with X held, through the
bridge for the plates on Y, and C_X is all the capacitance of X with Y free. The comparator keeps a
bit when X - Z, less the comparator's offset, is positive. Leakage adds charge to X, Y and Z along
the conversion, and sampled kT/C noise and the comparator's own noise are drawn as Gaussians.

A pol = 1 conversion samples with the drive high and the mirrored start vector, swaps the drive low
and drives the DAC with the inverted trial, so X and Y swing to the other side of VCM. It keeps a bit
when X - Z, less the offset, is negative, and its code counts the charge that cancelled the signal as
a pol = 0 code does. The offset and the pedestal therefore move the two codes in opposite directions.

The range sets the plates' high levels: the fine range takes the DAC plates to VCM and the coarse
range the drive, so one LSB of charge is a unit over 32 times the DAC's high level. Each trim plate
follows DRVS, follows DRVR or stays at ground, as the trim code selects.
"""

import bisect
import math
import os
import random
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import codes, ngspice

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
PERIOD = 1 / 1.1e3
WINDOW_MMHG = {0: (0, 520), 1: (0, 260), 2: (0, 520)}
FINE, COARSE = 1, 2
TRIM_MIDDLE = 8
FINE_TARGET = 220
BITS = 10
START = 0b00000_10000
ALL = (1 << BITS) - 1
DAC_PLATES = tuple(f"b{bit}" for bit in range(9, -1, -1))
TRIM_PLATES = ("t2", "t1", "t0", "tn")
PLATES = DAC_PLATES + ("drvs", "drvr") + TRIM_PLATES
ON_Y = ("b4", "b3", "b2", "b1", "b0")
TEMPERATURES = (0, 27, 40, 50, 60, 70)

# sensor bench model: the slope of the sensing capacitor, which the block run takes at 0 mmHg
SENSOR_SLOPE = 2.2e-15

# the integrator's weighting of the comparator noise is taken from 1 Hz up
NOISE_FROM_HZ = 1.0


@dataclass
class Array:
    weight: dict
    y_gain: dict
    c_x: float
    c_z: float
    c_xz: float
    y_from_x: float

    def lsb_charge(self, dac_high):
        """One LSB of charge at X: bit 5 is one MSB unit, 32 LSB, swung to the DAC's high level."""
        return dac_high * self.weight["b5"] / 32


@dataclass
class Leakage:
    """Current into each node in amperes. Y is switched by a copy of X's switch, so it leaks as X does."""
    levels: list
    into_x: list
    into_z: float

    def at(self, level):
        levels, currents = self.levels, self.into_x
        if level <= levels[0]:
            return currents[0]
        above = bisect.bisect_left(levels, level)
        if above == len(levels):
            return currents[-1]
        low, high, current_low, current_high = levels[above - 1], levels[above], currents[above - 1], currents[above]
        return current_low + (current_high - current_low) * (level - low) / (high - low)


@dataclass
class Comparator:
    offset: float
    pedestal: float
    noise: float


@dataclass
class Converter:
    array: Array
    leakage: Leakage
    comparator: Comparator
    vref: float
    vcm: float
    temperature: float = 27.0
    period: float = PERIOD
    fsr: int = 0
    trim: int = TRIM_MIDDLE
    log: list = field(default_factory=list)
    leakage_by_temperature: dict = field(default_factory=dict)

    def capacitance_x(self, pressure):
        return self.array.c_x + SENSOR_SLOPE * pressure

    @property
    def dac_high(self):
        return self.vcm if self.fsr == FINE else self.vref

    @property
    def drive_high(self):
        return self.vcm if self.fsr == COARSE else self.vref

    @property
    def window(self):
        return WINDOW_MMHG[self.fsr]

    def lsb_charge(self):
        return self.array.lsb_charge(self.dac_high)

    def levels(self, dac, drive):
        """Plate voltages: a DAC bit of 1 pulls its plate low, the drive swaps DRVS and DRVR, and
        each trim plate follows the drive that the trim code gives it."""
        high = self.dac_high
        found = {plate: high * (1 - (dac >> (9 - index) & 1)) for index, plate in enumerate(DAC_PLATES)}
        found["drvs"], found["drvr"] = (self.drive_high, 0.0) if drive else (0.0, self.drive_high)
        for plate, follows in trim_plates(self.trim).items():
            found[plate] = found[follows] if follows else 0.0
        return found

    def sampling_levels(self, polarity=0):
        """Plate voltages while sampling: drive low and the start vector, or both mirrored for pol = 1."""
        return self.levels(START ^ ALL, True) if polarity else self.levels(START, False)

    def steps(self, pressure, dac, polarity=0, before=None):
        """Movement of X and Y from the sample to a trial, without leakage. dac is the trial as the
        code counts it, which a pol = 1 conversion drives inverted; before can hold the sampling levels."""
        if before is None:
            before = self.sampling_levels(polarity)
        after = self.levels(dac ^ ALL, False) if polarity else self.levels(dac, True)
        moved = {plate: after[plate] - before[plate] for plate in PLATES}
        weight = dict(self.array.weight, drvs=self.array.weight["drvs"] + SENSOR_SLOPE * pressure)
        step_x = sum(weight[plate] * moved[plate] for plate in PLATES) / self.capacitance_x(pressure)
        step_y = sum(self.array.y_gain[plate] * moved[plate] for plate in ON_Y) + self.array.y_from_x * step_x
        return step_x, step_y

    def balance(self, step_x):
        """X - Z from a step of X, before leakage and noise: Z follows X through their coupling."""
        return self.comparator.pedestal + step_x * (1 - self.array.c_xz / self.array.c_z)

    def convert(self, pressure, noise=None, polarity=0):
        """One conversion in the polarity given; noise is a random.Random for the noisy model, or None."""
        if polarity not in (0, 1):
            raise ValueError(f"polarity {polarity} is neither 0 nor 1")
        array, leakage, comparator = self.array, self.leakage, self.comparator
        c_x = self.capacitance_x(pressure)
        sampled = 0.0
        if noise is not None:
            sampled = noise.gauss(0.0, math.sqrt(BOLTZMANN * (self.temperature + 273.15) * (1 / c_x + 1 / array.c_z)))

        # charge leaked onto X, Y and Z since the sample was released at a falling edge; each trial
        # starts at a rising edge and is decided at the next falling edge, half a period apart
        held_x = held_y = held_z = 0.0
        level_x = level_y = self.vcm
        half = 0.5 * self.period
        before = self.sampling_levels(polarity)
        code = 0
        for bit in range(BITS - 1, -1, -1):
            trial = code | 1 << bit
            step_x, step_y = self.steps(pressure, trial, polarity, before)
            held_x += leakage.at(level_x) * half
            held_y += leakage.at(level_y) * half
            level_x, level_y = self.vcm + step_x, self.vcm + step_y
            held_x += leakage.at(level_x) * half
            held_y += leakage.at(level_y) * half
            held_z += leakage.into_z * self.period

            drift_x = (held_x + array.y_from_x * held_y) / c_x
            drift_z = held_z / array.c_z
            difference = self.balance(step_x) + drift_x - drift_z + sampled
            if noise is not None:
                difference += noise.gauss(0.0, comparator.noise)
            if (difference < comparator.offset) if polarity else (difference > comparator.offset):
                code = trial
        return code

    def pair_mean(self, pressure, noises=(None, None)):
        """Mean of a pol = 0 and a pol = 1 code, as the host takes it in CDS; noises holds a
        random.Random or None for each conversion."""
        first, second = noises
        return (self.convert(pressure, first, 0) + self.convert(pressure, second, 1)) / 2

    def residue_lsb(self, pressure, polarity=0):
        """Where the input lies within its code, 0 to 1 LSB for an exact array: X - Z less the offset at
        the final code's plates, leakage left out, with its sign turned for pol = 1."""
        code = self.convert(pressure, polarity=polarity)
        step_x, _ = self.steps(pressure, code, polarity)
        difference = self.balance(step_x) - self.comparator.offset
        if polarity:
            difference = -difference
        return difference / (self.lsb_charge() / self.capacitance_x(pressure))

    def droop_lsb(self, pressure, periods=BITS):
        """Code error that leakage alone causes by the last decision, with every node at VCM, for X - Z against one LSB at X."""
        c_x = self.capacitance_x(pressure)
        hold = periods * self.period
        leaked = self.leakage.at(self.vcm) * hold
        drift = leaked * (1 + self.array.y_from_x) / c_x - self.leakage.into_z * hold / self.array.c_z
        return abs(drift) / (self.lsb_charge() / c_x)


def trim_plates(trim):
    """The drive that each trim plate follows, drvs or drvr, or None for ground.

    Plates t2, t1 and t0 follow drvs where trim[3] and their own bit are set, and drvr where
    both are clear; tn follows drvr where trim[3] is clear. The step is trim - 8 units.
    """
    if not 0 <= trim <= 15:
        raise ValueError(f"trim {trim} is not a four-bit code")
    high = bool(trim & 8)
    found = {}
    for plate, bit in (("t2", 4), ("t1", 2), ("t0", 1)):
        if bool(trim & bit) == high:
            found[plate] = "drvs" if high else "drvr"
        else:
            found[plate] = None
    found["tn"] = None if high else "drvr"
    return found


def nearest_trim(converter, target, pressure=0):
    """The trim whose code at the given pressure lies nearest the target, as the host picks it."""
    codes_at = {trim: replace(converter, trim=trim).convert(pressure) for trim in range(16)}
    return min(codes_at, key=lambda trim: (abs(codes_at[trim] - target), trim))


def ramp(converter, points_per_code=16, noise=None):
    """Pressures of a slow ramp over the range and the code of each, with several points per code."""
    low, high = converter.window
    span = abs(converter.convert(high) - converter.convert(low))
    count = max(2, points_per_code * span + 1)
    pressures = [low + (high - low) * index / (count - 1) for index in range(count)]
    return pressures, [converter.convert(pressure, noise) for pressure in pressures]


def linearity(record):
    """INL and DNL of each inner code from a ramp's code record, by code density, in LSB.

    The mean count of the inner codes is one LSB, so INL is taken against the line through the ends.
    """
    lowest, highest = min(record), max(record)
    inner = range(lowest + 1, highest)
    if len(inner) < 2:
        raise ValueError("the ramp crosses fewer than two inner codes")
    counts = {code: 0 for code in inner}
    for code in record:
        if code in counts:
            counts[code] += 1
    mean = sum(counts.values()) / len(counts)
    dnl = {code: counts[code] / mean - 1 for code in inner}
    # INL of each code's lower transition, the DNL of the codes below it added up
    inl, total = {}, 0.0
    for code in inner:
        inl[code] = total
        total += dnl[code]
    return inl, dnl


def code_errors(clean, noisy):
    """Error of each noisy code against its input, in LSB, from a noiseless and a noisy record of one ramp.

    Each point's input is placed within its noiseless code by its position in the run of points
    that give that code, so a noiseless converter shows the quantization alone.
    """
    if len(clean) != len(noisy) or not clean:
        raise ValueError("the two records must cover the same ramp")
    inputs, start = [], 0
    while start < len(clean):
        end = start
        while end < len(clean) and clean[end] == clean[start]:
            end += 1
        length = end - start
        inputs += [clean[start] + (index + 0.5) / length for index in range(length)]
        start = end
    return [code - value + 0.5 for code, value in zip(noisy, inputs)]


def code_noise(clean, noisy):
    """Code noise with quantization, in LSB rms; a noiseless converter shows 1/sqrt(12) LSB."""
    return math.sqrt(sum(error ** 2 for error in code_errors(clean, noisy)) / len(clean))


def pair_code_noise(first, second):
    """Code noise with quantization, in LSB rms, of the mean of a pol = 0 and a pol = 1 conversion at
    each point of one ramp. first and second are the (noiseless, noisy) records of the two polarities.

    Each polarity's input is placed within its own noiseless codes, so the offset that parts the two
    codes cancels as it does in the pair. The mean lies on a half-LSB grid. A noiseless converter
    whose two codes agree shows 1/sqrt(12) LSB, as one conversion does, and one whose codes lie half
    an LSB apart (an offset of a quarter LSB) shows 1/sqrt(48) LSB.
    """
    if len(first[0]) != len(second[0]):
        raise ValueError("the two polarities must cover the same ramp")
    pairs = zip(code_errors(*first), code_errors(*second))
    return math.sqrt(sum(((error_first + error_second) / 2) ** 2 for error_first, error_second in pairs) / len(first[0]))


def integrated_noise(frequencies, densities, window):
    """RMS input noise of an integrator over the window, from an input-referred density in V/sqrt(Hz)."""
    if len(frequencies) < 2 or len(frequencies) != len(densities):
        raise ValueError("the noise spectrum needs at least two points")
    total = 0.0
    points = [(f, d) for f, d in zip(frequencies, densities) if f >= NOISE_FROM_HZ]
    for (f_low, d_low), (f_high, d_high) in zip(points, points[1:]):
        weight_low, weight_high = sinc(math.pi * f_low * window) ** 2, sinc(math.pi * f_high * window) ** 2
        total += 0.5 * (d_low ** 2 * weight_low + d_high ** 2 * weight_high) * (f_high - f_low)
    return math.sqrt(total)


def sinc(x):
    return 1.0 if x == 0 else math.sin(x) / x


# block runs

BLOCKS = """* model parameters: the array's weights, its nodes' leakage and the comparator's noise
.include "{header}"
.include "{netlist}"
.include "{root}/benches/sensor.spice"

* array on its loads, the sensor at 0 mmHg and the comparator precharged on x and z
* x and z are held at vcm, so the charge that a plate pushes through them is its weight
xcdac x z b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 drvs drvr t2 t1 t0 tn vcm sample sampleb 0 cdac
xsensor x drvs 0 sensor p_mmhg=0
xcomp x z strobe rst_n 0 out vdda 0 comparator
vx x 0 dc {{vcm}} ac 0
vz z 0 dc {{vcm}} ac 0
vvcm vcm 0 {{vcm}}
vsample sample 0 0
vsampleb sampleb 0 {{vdd}}
vstrobe strobe 0 0
vrst rst_n 0 {{vdd}}
vvdda vdda 0 {{vdd}}
{plates}

* comparator noise: a second comparator evaluating, its drains held 0.15 V below vdda inside the
* integration window and its latch held off, so only the input pair and tail reach the drains
xnoisy inp vcm on rst_n 0 out_noisy vdda 0 comparator
von on 0 {{vdd}}
vinp inp 0 dc {{vcm}} ac 1
vdrainp xnoisy.drain_p 0 {{vdd - 0.15}}
vdrainn xnoisy.drain_n 0 {{vdd - 0.15}}
vsetn xnoisy.set_n 0 {{vdd}}
vresetn xnoisy.reset_n 0 {{vdd}}
hdrainp currentp 0 vdrainp 1
hdrainn currentn 0 vdrainn 1

.control
set num_threads=1
set wr_singlescale
let omega = 2 * pi * 1e6

* input-referred noise of the comparator, first, so that its spectrum is the plot noise1
noise v(currentp, currentn) vinp dec 20 1 10g
setplot noise1
wrdata noise.txt inoise_spectrum

* one plate at a time
foreach plate {plate_names}
  alter @v{{$plate}}[acmag] = 1
  ac lin 1 1meg 1meg
  let w_{{$plate}} = imag(vx#branch) / omega
  let g_{{$plate}} = real(v(xcdac.y))
  print w_{{$plate}} g_{{$plate}}
  alter @v{{$plate}}[acmag] = 0
end

* x and z driven alone
alter @vx[acmag] = 1
ac lin 1 1meg 1meg
let c_x = -imag(vx#branch) / omega
let c_xz = imag(vz#branch) / omega
let y_from_x = real(v(xcdac.y))
print c_x c_xz y_from_x
alter @vx[acmag] = 0
alter @vz[acmag] = 1
ac lin 1 1meg 1meg
let c_z = -imag(vz#branch) / omega
print c_z
alter @vz[acmag] = 0

* leakage with x swept over the supply, z at vcm, at the corner{over_temperature}
dc vx 0 {vdd} {sweep_step}
wrdata leakage.txt i(vx) i(vz)
{temperature_sweep}.endc
.end
"""

PLATE_SOURCE = "v{plate} {plate} 0 dc {level} ac 0"

TEMPERATURE_SWEEP = """foreach temperature {temperatures}
  option temp=$temperature
  dc vx 0 {vdd} {sweep_step}
  wrdata leakage_{{$temperature}}.txt i(vx) i(vz)
end
"""


def blocks_deck(header, netlist, vdd, temperatures=TEMPERATURES):
    # the plates of a trial after the swap: they are linear, so any level serves
    # the trim plates sit on ground, as at trim = 1000
    plates = "\n".join(PLATE_SOURCE.format(plate=plate, level="0" if plate == "drvr" or plate in TRIM_PLATES else "{vref}")
                        for plate in PLATES)
    sweep = ""
    if temperatures:
        sweep = TEMPERATURE_SWEEP.format(temperatures=" ".join(map(str, temperatures)), vdd=vdd, sweep_step=vdd / 18)
    return BLOCKS.format(header=header, netlist=netlist, root=ROOT, plates=plates, plate_names=" ".join(PLATES),
                         vdd=vdd, sweep_step=vdd / 18, temperature_sweep=sweep,
                         over_temperature=" and over the temperature range" if temperatures else "")


TRIP = """* model parameters: the comparator's trip point on the converter's loads
.include "{header}"
.include "{netlist}"
.include "{root}/spice/cdc_core.spice"
.include "{root}/benches/sensor.spice"
.include "{root}/benches/trip.spice"
.param fine={fine}
.end
"""


def array_from(found):
    weight = {plate: found[f"w_{plate}"] for plate in PLATES}
    y_gain = {plate: found[f"g_{plate}"] for plate in ON_Y}
    for plate, value in weight.items():
        if value <= 0:
            raise ngspice.SimulationError(f"plate {plate} pushes {value:.3g} F into X: a weight must be positive")
    for name in ("c_x", "c_z"):
        if found[name] <= 0:
            raise ngspice.SimulationError(f"{name} = {found[name]:.3g} F: a capacitance must be positive")
    return Array(weight, y_gain, found["c_x"], found["c_z"], found["c_xz"], found["y_from_x"])


def leakage_from(path, vcm):
    levels, into_x, into_z = ngspice.table(path, 2)
    middle = min(range(len(levels)), key=lambda index: abs(levels[index] - vcm))
    return Leakage(levels, into_x, into_z[middle])


def noise_from(path, window):
    frequencies, densities = ngspice.table(path, 1)
    return integrated_noise(frequencies, densities, window)


BLOCK_VALUES = [f"w_{plate}" for plate in PLATES] + [f"g_{plate}" for plate in PLATES] + ["c_x", "c_xz", "y_from_x", "c_z"]
TRIP_VALUES = ["offset_mv", "resolution_uv", "pedestal_uv", "integration_ns"]


def read_blocks(text):
    return array_from(ngspice.values(text, BLOCK_VALUES))


def read_trip(text):
    trip = ngspice.values(text, TRIP_VALUES)
    if trip["integration_ns"] <= 0:
        raise ngspice.SimulationError(f"integration window of {trip['integration_ns']:.3g} ns")
    return trip


def run_trip(folder, header, netlist, fine):
    """The trip search on the whole macro, in the base or the fine range's comparator setting."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "trip.sp"
    deck.write_text(TRIP.format(header=header, netlist=netlist, root=ROOT, fine=int(fine)))
    return read_trip(ngspice.run(deck, folder / "trip.log"))


def comparator_from(trip, noise_path):
    noise = noise_from(noise_path, trip["integration_ns"] * 1e-9)
    log = [f"trip search resolution {trip['resolution_uv']:.1f} uV", f"integration window {trip['integration_ns']:.2f} ns"]
    return Comparator(trip["offset_mv"] * 1e-3, trip["pedestal_uv"] * 1e-6, noise), log


def measure(folder, header, netlist, vdd, vref, vcm, temperature, fsr=0, temperatures=TEMPERATURES):
    """Run the block decks in folder and build the converter that they describe, in the range fsr,
    with its leakage at each of the temperatures besides the corner's.

    The trip search runs beside the block deck, in its own folder, with the comparator set for the range.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "blocks.sp"
    deck.write_text(blocks_deck(header, netlist, vdd, temperatures))
    with ThreadPoolExecutor(max_workers=2) as pool:
        tripped = pool.submit(run_trip, folder / "trip", header, netlist, fsr == FINE)
        array = read_blocks(ngspice.run(deck, folder / "blocks.log"))
        trip = tripped.result()
    leakage = leakage_from(folder / "leakage.txt", vcm)
    comparator, log = comparator_from(trip, folder / "noise.txt")

    converter = Converter(array, leakage, comparator, vref, vcm, temperature, fsr=fsr)
    converter.log += log
    converter.leakage_by_temperature = {t: leakage_from(folder / f"leakage_{t}.txt", vcm) for t in temperatures}
    return converter


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "SIGNOFF_VCM")
    if missing := [name for name in names if name not in os.environ]:
        raise ngspice.SimulationError(f"{', '.join(missing)} not set: run this through signoff")
    return {name: os.environ[name] for name in names}


def from_environment(folder=None, fsr=0, temperatures=TEMPERATURES):
    given = environment()
    return measure(folder or Path(given["SIGNOFF_DIR"]) / "model", given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"],
                   float(given["SIGNOFF_VDD"]), float(given["SIGNOFF_VREF"]), float(given["SIGNOFF_VCM"]),
                   float(given["SIGNOFF_TEMP"]), fsr, temperatures)


def describe(converter):
    """Parameter lines, for the log of a run. Weights are in LSB of the base range."""
    array, vref = converter.array, converter.vref
    lsb = array.lsb_charge(vref)
    lines = [f"fsr = {converter.fsr}", f"trim = {converter.trim}"]
    lines += [f"weight_{plate}_lsb = {array.weight[plate] * vref / lsb:.4f}" for plate in PLATES]
    lines += [f"c_x_pf = {array.c_x * 1e12:.4f}", f"c_z_pf = {array.c_z * 1e12:.4f}",
              f"c_xz_ff = {array.c_xz * 1e15:.4f}", f"y_from_x = {array.y_from_x:.5f}",
              f"leakage_x_fa = {converter.leakage.at(converter.vcm) * 1e15:.3f}",
              f"leakage_z_fa = {converter.leakage.into_z * 1e15:.3f}",
              f"offset_mv = {converter.comparator.offset * 1e3:.4f}",
              f"pedestal_uv = {converter.comparator.pedestal * 1e6:.2f}",
              f"comparator_noise_uv = {converter.comparator.noise * 1e6:.2f}",
              f"comparator_noise_lsb = {converter.comparator.noise / (converter.lsb_charge() / array.c_x):.4f}"]
    return lines + [f"# {line}" for line in converter.log]


def write_ramp(path, pressures, clean, noisy):
    with open(path, "w") as out:
        out.write("pressure_mmhg,code,noisy_code\n")
        out.writelines(f"{pressure:.5f},{code},{noisy_code}\n" for pressure, code, noisy_code in zip(pressures, clean, noisy))


def characterise(converter, seed, record, mirrored_record=None):
    """INL, DNL and code noise over a slow ramp of the converter's window; the ramp is written to record.

    With mirrored_record, the same ramp is converted in pol = 1 too, with noise draws of its own, and
    the code noise of the pair means is added.
    """
    pressures, clean = ramp(converter)
    inl, dnl = linearity(clean)
    noisy = [converter.convert(pressure, random.Random(f"{seed}:{index}")) for index, pressure in enumerate(pressures)]
    write_ramp(record, pressures, clean, noisy)
    figures = {"ramp_points": len(pressures), "code_low": clean[0], "code_high": clean[-1],
               "inl_lsb": abs(codes.worst(list(inl.values()))), "dnl_lsb": abs(codes.worst(list(dnl.values()))),
               "code_noise_lsb": code_noise(clean, noisy)}
    if mirrored_record:
        mirrored = [converter.convert(pressure, polarity=1) for pressure in pressures]
        mirrored_noisy = [converter.convert(pressure, random.Random(f"{seed}:{index}:pol1"), 1)
                          for index, pressure in enumerate(pressures)]
        write_ramp(mirrored_record, pressures, mirrored, mirrored_noisy)
        figures["code_noise_cds_lsb"] = pair_code_noise((clean, noisy), (mirrored, mirrored_noisy))
    return figures


def main():
    given = environment()
    folder = Path(given["SIGNOFF_DIR"]) / "model"
    seed = int(os.environ.get("SIGNOFF_SEED") or 0)

    # The fine range's comparator setting has its own trip search beside the base range's block
    # runs. It is left out of the mismatch samples, where no fine-range row is judged, because
    # there one sample's search stalled ngspice at a decision far from the threshold.
    # The leakage over temperature (the droop_xz figures) and the pol = 1 ramp are left out of the
    # mismatch samples too, because no row reads them there.
    sampled = mismatch_drawn(Path(given["SIGNOFF_HEADER"]).read_text(errors="replace"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        if not sampled:
            fine_trip = pool.submit(run_trip, folder / "trip_fine", given["SIGNOFF_HEADER"], given["SIGNOFF_NETLIST"], True)
        converter = from_environment(folder, temperatures=() if sampled else TEMPERATURES)
        ranges = {"": converter}
        if not sampled:
            comparator, log = comparator_from(fine_trip.result(), folder / "noise.txt")
            fine = replace(converter, comparator=comparator, fsr=FINE, log=log)
            ranges["fine_"] = replace(fine, trim=nearest_trim(fine, FINE_TARGET))

    for name, each in ranges.items():
        for line in describe(each):
            print(f"{name}{line}" if not line.startswith("#") else line)
    print("# comparator_noise_uv is an estimate from .noise over the integration window; ngspice devices are silent in transient")
    if sampled:
        print("# mismatch sample: the fine range, the droop over temperature and the pair means are characterised in the run without mismatch only")

    figures = {name: characterise(each, seed, folder / f"ramp{'_fine' if name else ''}.csv",
                                  None if name or sampled else folder / "ramp_pol1.csv")
               for name, each in ranges.items()}
    for name, each in ranges.items():
        low, high = each.window
        print(f"{name}ramp_points = {figures[name]['ramp_points']}")
        print(f"{name}code_{low}mmhg = {figures[name]['code_low']}")
        print(f"{name}code_{high}mmhg = {figures[name]['code_high']}")

    for temperature, leakage in sorted(converter.leakage_by_temperature.items()):
        for name, each in ranges.items():
            held = replace(each, leakage=leakage, temperature=temperature)
            print(f"{name}droop_xz_{temperature}c_lsb = {held.droop_lsb(each.window[1]):.4f}")
            print(f"{name}droop_xz_10sps_{temperature}c_lsb = {held.droop_lsb(each.window[1], 10 * BITS):.4f}")

    print("# code noise includes quantization and rests on the comparator noise estimate from .noise")
    for name, each in ranges.items():
        suffix = "_fine" if name else ""
        print(f"inl{suffix}_lsb = {figures[name]['inl_lsb']:.4f}")
        print(f"dnl{suffix}_lsb = {figures[name]['dnl_lsb']:.4f}")
        print(f"code_noise{suffix}_lsb = {figures[name]['code_noise_lsb']:.4f}")
        if "code_noise_cds_lsb" in figures[name]:
            print(f"code_noise_cds{suffix}_lsb = {figures[name]['code_noise_cds_lsb']:.4f}")


def mismatch_drawn(header):
    """Whether the simulator header that signoff writes draws device mismatch."""
    found = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\d)", header, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ngspice.SimulationError(f"the simulator header sets MC_MM_SWITCH {len(found)} times, where it must set it once")
    return found[0] == "1"


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"model: {error}")
