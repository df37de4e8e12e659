import pytest

from wadi.post import COLUMNS, REGENERATED, ROWS, macro_figures
from wadi.waves import WaveError

VDD = 1.8
NS = 1e-9


def pulse(times, edges):
    """A 0 to VDD waveform that toggles at each edge time, with 0.1 ns ramps."""
    values = []
    for t in times:
        level = 0.0
        for index, edge in enumerate(edges):
            share = min(max((t - edge) / (0.1 * NS), 0.0), 1.0)
            level = level + share * VDD if index % 2 == 0 else level - share * VDD
        values.append(level)
    return values


def regeneration(bits, read=None, stuck_node=None, ends=None):
    """A clean regeneration: initialise 10-30 ns, float 30, discharge 40-50, release 60, read 120-140.

    The other rows hold their starting checkerboard throughout, except that `ends` can set the last
    Q and QB of a cell, by (row, column).
    """
    times = [k * 0.5 * NS for k in range(301)]
    table = {
        "time": times,
        "v(wen)": pulse(times, [20 * NS, 30 * NS]),
        "v(hdroff)": pulse(times, [30 * NS, 60 * NS]),
        "v(wlen)": pulse(times, [20 * NS, 30 * NS, 40 * NS, 50 * NS, 120 * NS, 130 * NS]),
        "v(saen)": pulse(times, [130 * NS, 140 * NS]),
        # 1 mA out of the supply throughout: 1.8 mW over 120 ns (10 to 130 ns... to SAEN fall)
        "i(vdd)": [-1e-3] * len(times),
    }
    read = bits if read is None else read
    for index in range(COLUMNS):
        high = pulse(times, [65 * NS])
        low = [0.0] * len(times)
        q, qb = (high, low) if bits[index] else (low, high)
        if stuck_node == index:
            qb = [VDD] * len(times)
            q = [VDD if t > 65 * NS else 0.0 for t in times] if bits[index] else low
        table[f"v(xmacro.xcore.xr5c{index}.q)"] = q
        table[f"v(xmacro.xcore.xr5c{index}.qb)"] = qb
        table[f"v(q{index})"] = pulse(times, [131 * NS]) if read[index] else [0.0] * len(times)
        table[f"v(xmacro.bl{index})"] = [VDD] * len(times)
        table[f"v(xmacro.blb{index})"] = [VDD - (0.3 if index == 3 else 0.5)] * len(times)

    # other rows
    ends = ends or {}
    for row in range(ROWS):
        if row == REGENERATED:
            continue
        for index in range(COLUMNS):
            q = VDD if (row + index) % 2 else 0.0
            cell = f"v(xmacro.xcore.xr{row}c{index}"
            table[f"{cell}.q)"] = [q] * len(times)
            table[f"{cell}.qb)"] = [VDD - q] * len(times)
            if (row, index) in ends:
                table[f"{cell}.q)"][-1], table[f"{cell}.qb)"][-1] = ends[row, index]
    return table


BITS = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]


def test_clean_regeneration():
    figures = macro_figures(regeneration(BITS), VDD)
    assert figures["fp_errors"] == 0
    assert figures["ones"] == sum(BITS)
    assert figures["row_word"] == sum(bit << index for index, bit in enumerate(BITS))
    assert figures["split_min_mv"] == pytest.approx(300)
    # 1.8 mW from one cycle before WEN rises (10 ns) to SAEN falling (140 ns), over 16 bits
    assert figures["energy_pj"] == pytest.approx(1.8e-3 * 130e-9 * 1e12 / 16, rel=1e-3)


def test_wrong_read_bits_count_either_way():
    read = list(BITS)
    read[0], read[1] = 1 - read[0], 1 - read[1]
    assert macro_figures(regeneration(BITS, read=read), VDD)["fp_errors"] == 2


def test_node_left_high_in_the_discharge_counts():
    figures = macro_figures(regeneration(BITS, stuck_node=2), VDD)
    assert figures["undischarged_nodes"] == 1
    assert figures["fp_errors"] >= 1


def test_missing_pin_or_node_fails():
    table = regeneration(BITS)
    del table["v(saen)"]
    with pytest.raises(WaveError):
        macro_figures(table, VDD)
    table = regeneration(BITS)
    del table["v(xmacro.xcore.xr5c7.qb)"]
    with pytest.raises(SystemExit):
        macro_figures(table, VDD)


def test_other_rows_kept():
    figures = macro_figures(regeneration(BITS), VDD)
    assert figures["disturbed_cells"] == 0


# Row 0, column 3 starts with Q high, and row 6, column 2 with Q low.
@pytest.mark.parametrize("cell, ends", [((0, 3), (0.0, VDD)), ((6, 2), (VDD, 0.0))])
def test_disturbed_cell_counts_either_way(cell, ends):
    figures = macro_figures(regeneration(BITS, ends={cell: ends}), VDD)
    assert figures["disturbed_cells"] == 1
    assert figures["fp_errors"] == 1


def test_cell_at_mid_rail_counts():
    figures = macro_figures(regeneration(BITS, ends={(15, 15): (0.9, 0.85)}), VDD)
    assert figures["disturbed_cells"] == 1
    assert figures["fp_errors"] == 1


def test_cell_that_recovers_by_the_end_is_kept():
    table = regeneration(BITS)
    table["v(xmacro.xcore.xr9c4.q)"][100] = VDD
    table["v(xmacro.xcore.xr9c4.qb)"][100] = 0.0
    assert macro_figures(table, VDD)["disturbed_cells"] == 0


def test_missing_other_row_node_fails():
    table = regeneration(BITS)
    del table["v(xmacro.xcore.xr12c0.qb)"]
    with pytest.raises(WaveError):
        macro_figures(table, VDD)


def test_extracted_inner_nets_read_under_schematic_names():
    from wadi.post import schematic_names

    table = schematic_names({"time": [0.0], "v(xmacro.xcore.xr5c12_qb)": [1.0], "v(xcore.xr0c3_q)": [0.5],
                             "v(xmacro.bl3)": [1.8]})
    assert set(table) == {"time", "v(xmacro.xcore.xr5c12.qb)", "v(xcore.xr0c3.q)", "v(xmacro.bl3)"}


def test_whole_macro_extraction_reads_under_schematic_names():
    from wadi.post import schematic_names

    table = schematic_names({"v(xmacro.xcore_xr5c12_qb)": [1.0], "v(xmacro.xcore_xr15c0_q)": [0.5],
                             "v(xmacro.xcore_bl3)": [1.8]})
    assert set(table) == {"v(xmacro.xcore.xr5c12.qb)", "v(xmacro.xcore.xr15c0.q)", "v(xmacro.xcore_bl3)"}
