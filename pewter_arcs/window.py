"""The full window against the 10 to 90% window, arc by arc, from two events files."""

import statistics

from .kitenergy import KitEnergyError, read_events

SLEWS = (5.0, 40.0, 320.0)


def key(row):
    return (row["cell"], row["related_pin"], row["pin"], row["edge"], row["output_edge"],
            row["state"], row["slew"], row["load"])


def paired(full_rows, windowed_rows):
    windowed = {key(row): row for row in windowed_rows if row["kind"] == "arc"}
    pairs = []
    for row in full_rows:
        if row["kind"] != "arc":
            continue
        if row.get("window") != "full":
            raise KitEnergyError(f"{row['where']}: window {row.get('window')!r}, expected full")
        other = windowed.get(key(row))
        if other is None:
            raise KitEnergyError(f"{row['where']}: no 10-90 event at the same point")
        if other.get("window") != "10-90":
            raise KitEnergyError(f"{other['where']}: window {other.get('window')!r}, expected 10-90")
        pairs.append((row, other))
    if not pairs:
        raise KitEnergyError("no arc event in the full-window file")
    if len(pairs) != len(windowed):
        raise KitEnergyError(f"the 10-90 files hold {len(windowed)} arc events, the full-window "
                             f"files {len(pairs)}")
    return pairs


def still_rows_agree(full_rows, windowed_rows):
    """Still-output events keep the full window in both files; the worst difference in fJ."""
    full = {key(row): float(row["E_total_fJ"]) for row in full_rows if row["kind"] != "arc"}
    worst = 0.0
    for row in windowed_rows:
        if row["kind"] == "arc":
            continue
        if key(row) not in full:
            raise KitEnergyError(f"{row['where']}: still-output event missing from the full file")
        worst = max(worst, abs(float(row["E_total_fJ"]) - full[key(row)]))
    return worst


def clock_text(row):
    """E_clock of an arc row; a latch's data-to-output arc has no clock term."""
    if row["E_clock_fJ"] == "":
        if row.get("timing_type") != "combinational":
            raise KitEnergyError(f"{row['where']}: no E_clock on a {row.get('timing_type')} arc")
        return "none"
    return f"{float(row['E_clock_fJ']):.3f}"


def window_report(full_paths, windowed_paths, command, commit):
    full_rows = read_events(full_paths)
    windowed_rows = read_events(windowed_paths)
    pairs = paired(full_rows, windowed_rows)
    loads = sorted({row["load"] for row, _ in pairs})
    chosen_loads = (loads[0], loads[len(loads) // 2], loads[-1])
    cells = sorted({row["cell"] for row, _ in pairs})
    lines = [f"# Integration windows on {', '.join(cells)}", "", INTRODUCTION, "",
             f"Made by `{command}` at commit {commit}.", "",
             "| cell | related pin | output edge | slew ps | load fF | E_cell full | E_clock full | "
             "arc full | E_cell 10-90 | E_clock 10-90 | arc 10-90 | arc 10-90 / full |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for edge in ("rise", "fall"):
        for full, windowed in sorted(pairs, key=lambda pair: (
                pair[0]["cell"], pair[0]["related_pin"], pair[0]["slew"], pair[0]["load"])):
            if full["output_edge"] != edge or full["slew"] not in SLEWS or \
                    full["load"] not in chosen_loads:
                continue
            ratio = float(windowed["method_a_fJ"]) / float(full["method_a_fJ"])
            lines.append(f"| {full['cell']} | {full['related_pin']} | {edge} | {full['slew']:g} | "
                         f"{full['load']:g} | {float(full['E_cell_fJ']):.3f} | "
                         f"{clock_text(full)} | {float(full['method_a_fJ']):.3f} | "
                         f"{float(windowed['E_cell_fJ']):.3f} | {clock_text(windowed)} | "
                         f"{float(windowed['method_a_fJ']):.3f} | {ratio:.2f} |")
    lines += ["", "| output edge | events | median arc 10-90 / full | median E_load 10-90 / full |",
              "|---|---|---|---|"]
    for edge in ("rise", "fall"):
        chosen = [(full, windowed) for full, windowed in pairs if full["output_edge"] == edge]
        arc = statistics.median(float(windowed["method_a_fJ"]) / float(full["method_a_fJ"])
                                for full, windowed in chosen)
        loads_share = [float(windowed["E_load_fJ"]) / float(full["E_load_fJ"])
                       for full, windowed in chosen if float(full["E_load_fJ"])]
        share = f"{statistics.median(loads_share):.3f}" if loads_share else "no load share (0 on a fall)"
        lines.append(f"| {edge} | {len(chosen)} | {arc:.2f} | {share} |")
    worst = still_rows_agree(full_rows, windowed_rows)
    lines += ["", f"Clock-only and hidden-power events keep the full window in both runs; they "
              f"differ by at most {worst:.2g} fJ between the two files."]
    return "\n".join(lines) + "\n"


INTRODUCTION = """\
The library integrates every event over its full window, from the start of the input ramp to
the end of its settling interval. The 10 to 90% window, an option of the characterisation
(`--window 10-90`), integrates a switching event only between the output's 10% and 90%
crossings, taken in time order. The load then takes (0.9 - 0.1) C VDD² of a rising output and
nothing of a falling one, and the clock-only energy taken off the arc is integrated over the
same interval, measured from the clock's 50% crossing. Energies are in fJ, and "arc" is the
method A entry of the table: E_cell less E_clock, plus in the full window the toggle's excess at
the next clock edge, which flows outside the 10 to 90% window. That window also leaves out what
flows before the output moves, such as the clock buffers and the master latch."""
