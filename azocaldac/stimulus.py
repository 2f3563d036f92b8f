"""Timing and code sequence of the whole-circuit testbench."""
from dataclasses import dataclass

import numpy as np

from azocaldac.measure import SEGMENT, tone_codes

CLOCK_NS = 20.0                  # 50 MS/s
FIRST_RISE_NS = 10.0             # clk rises at 10 ns + n 20 ns
RAMP_NS = 1000.0                 # supply ramp
RESET_NS = 3001.0                # rst_n rises 2 us after the ramp
DATA_NS = 11800.0                # first code, a falling edge after cal_done
EDGE_NS = 0.2                    # data and clock edges
LATENCY_CYCLES = 2               # data edge to the drivers' falling edge

TONE_BIN = 13
TONE_SAMPLES = 128
TONE_LEAD = 4
# The ideal quantizer is worst at this phase (56.3 dB), so the measured SFDR
# carries the largest quantization spur that any phase of this tone can have.
TONE_PHASE = 1.965 * np.pi / 256
STEP_CYCLES = 4
PACE_NS = 0.2                    # largest time step over the full-scale steps
AVERAGE_NS = 10.0                # end of each held code that is averaged
MODEL_CODE = 128                 # staircase code at which the cell currents are read

# switch pairs of every cell, by the name of its current in the testbench
SWITCH_CURRENT = "@n.xdut.{}.xmw{}.nsg13_hv_nmos[ids]"
CELLS = ([(f"icell_u{k}", f"xdu{k}") for k in range(15)]
         + [(f"icell_b{k}", f"xdb{k}") for k in range(4)]
         + [("icell_sp", "xdsp")]
         + [(f"ical_c{k}", f"xcaldac.xd{k}") for k in range(7)])


@dataclass(frozen=True)
class Segment:
    name: str
    codes: tuple
    cycles: int                  # clk cycles each code is held


def staircase_codes():
    carries = [code for k in range(1, SEGMENT) for code in (SEGMENT * k - 1, SEGMENT * k)]
    return tuple(range(SEGMENT)) + tuple(carries)


def segments():
    tone = tone_codes(TONE_SAMPLES, TONE_BIN, TONE_PHASE)
    lead = tone[-TONE_LEAD:]
    return (
        Segment("staircase", staircase_codes(), 2),
        Segment("tone", tuple(int(c) for c in np.concatenate((lead, tone))), 1),
        Segment("step", (0, 255, 0), STEP_CYCLES),
    )


def schedule():
    """(segment name, index, code, start ns, hold ns) at the data pins."""
    rows, start = [], DATA_NS
    for segment in segments():
        hold = segment.cycles * CLOCK_NS
        for index, code in enumerate(segment.codes):
            rows.append((segment.name, index, code, start, hold))
            start += hold
    return rows


def output_time(data_ns):
    """When a code set at the data pins reaches the switches (a falling clk edge)."""
    return data_ns + LATENCY_CYCLES * CLOCK_NS


def held_window(segment, code):
    """(start, stop) in ns of the averaged end of the first hold of a code in a segment."""
    for name, _, held, start, hold in schedule():
        if name == segment and held == code:
            stop = output_time(start + hold)
            return stop - AVERAGE_NS, stop
    raise ValueError(f"code {code} is not in segment {segment}")


def stop_ns():
    name, index, code, start, hold = schedule()[-1]
    return output_time(start + hold) + CLOCK_NS


# DECK

def data_sources(vdig="vdig"):
    """PWL sources for data[7:0], changing on falling clk edges."""
    rows = schedule()
    lines = []
    for bit in range(8):
        points = ["0 0"]
        level = 0
        for _, _, code, start, _ in rows:
            new = (code >> bit) & 1
            if new != level:
                points.append(f"{start:.3f}n {level and '{' + vdig + '}' or 0}")
                points.append(f"{start + EDGE_NS:.3f}n {new and '{' + vdig + '}' or 0}")
                level = new
        body = "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4))
        lines.append(f"vdata{bit} data{bit}_drive 0 pwl(\n+ {body})")
        lines.append(f"rdata{bit} data{bit}_drive data{bit} 1k")
    return "\n".join(lines)


def pace_source():
    """A PWL source whose corners hold the time step to PACE_NS over the full-scale steps.

    With 2 ns steps Gear rings on the settling tail and shows an overshoot
    that a 0.1 ns step does not, so the steps are read on a finer grid.
    """
    rows = [row for row in schedule() if row[0] == "step"]
    start = output_time(rows[1][3]) - CLOCK_NS / 2
    count = int(round((stop_ns() - start) / PACE_NS))
    points = [f"{start + index * PACE_NS:.1f}n {index % 2}" for index in range(count + 1)]
    body = "\n+ ".join(" ".join(points[i:i + 8]) for i in range(0, len(points), 8))
    return f"vpace pace 0 pwl(0 0\n+ {body})\nrpace pace 0 1meg"


def cell_measures():
    """Control lines that print the current of every cell and CALDAC bit.

    Each current is the sum of the drain currents of its switch pair, which
    are schematic devices, so no device of the drawn array is named.
    """
    start, stop = held_window("staircase", MODEL_CODE)
    lines = []
    for name, driver in CELLS:
        pair = [SWITCH_CURRENT.format(driver, side) for side in (1, 2)]
        lines.append(f"let {name} = {pair[0]} + {pair[1]}")
        lines.append(f"meas tran {name} avg {name} from={start:.3f}n to={stop:.3f}n")
        lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines)


def load_measures(switch_current=SWITCH_CURRENT, drivers=None):
    """Control lines that measure both loads and define their currents iloadp and iloadn.

    Each load is measured at its ports, because its drawn resistors are
    renumbered and segmented by extraction. In the held window the DC current
    into an output is the sum of the drain currents of the switches on it, so
    the load's resistance is its mean voltage over that sum, and its current
    over the whole run is its voltage over that resistance.
    """
    if drivers is None:
        drivers = [driver for _, driver in CELLS]
    start, stop = held_window("staircase", MODEL_CODE)
    lines = []
    for side, output, switch in (("p", "outp", 1), ("n", "outn", 2)):
        total = " + ".join(switch_current.format(driver, switch) for driver in drivers)
        lines += [
            f"let iswitch_{side} = {total}",
            f"meas tran iswitch_{side}_held avg iswitch_{side} from={start:.3f}n to={stop:.3f}n",
            f"let vload_{side} = v(vdd) - v({output})",
            f"meas tran vload_{side}_held avg vload_{side} from={start:.3f}n to={stop:.3f}n",
            f"let rload_{side}_ohm = vload_{side}_held / iswitch_{side}_held",
            f'echo "rload_{side}_ohm = $&rload_{side}_ohm"',
            f"let iload{side} = vload_{side} / rload_{side}_ohm",
        ]
    return "\n".join(lines)


def saved_currents():
    """The save line of the switch drain currents that cell_measures reads."""
    return " ".join(SWITCH_CURRENT.format(driver, side) for _, driver in CELLS for side in (1, 2))


HEADER = "* generated by azocaldac/stimulus.py (python3 -m azocaldac.stimulus); do not edit\n"


def write_include(path):
    with open(path, "w") as handle:
        handle.write(HEADER + data_sources() + "\n" + pace_source() + "\n")


def write_measures(path):
    with open(path, "w") as handle:
        handle.write(HEADER + "save " + saved_currents() + "\n")


def write_cells(path):
    with open(path, "w") as handle:
        handle.write(HEADER + cell_measures() + "\n")


def write_loads(path):
    with open(path, "w") as handle:
        handle.write(HEADER + load_measures() + "\n")


if __name__ == "__main__":
    import sys
    folder = sys.argv[1] if len(sys.argv) > 1 else "benches"
    write_include(f"{folder}/dac_data.spice")
    write_measures(f"{folder}/dac_save.cir")
    write_cells(f"{folder}/dac_cells.cir")
    write_loads(f"{folder}/dac_loads.cir")
