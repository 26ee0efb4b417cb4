"""Line predictions against ngspice"""

# Keep every name of the former single module here, because the tests and tools/vcdl_probe.py use predict.NAME
from .. import kit
from ..spice import run
from .bench import (DONE, FALL_AT, IBIAS, INIT, MAX_STEP, OPTIONS, PERIOD, RISE_AT, Point, delays, edges,
                    line_deck, lone_devices, point_figures, point_lines, run_decks, snapshot, timing)
from .command import LINES, command_text, comparisons, main
from .extracted import bench_names, read_extracted
from .inputs import MARKER, VALUE, InputError, blocks, digest, figure, number, pick, values
from .montecarlo import read_probe
from .report import CORNER_FIELDS, SOURCE_NETS, WIRING_NETS, Line, load_report, wiring_of
from .schematic import bias_voltages, read_schematic, schematic_jobs, schematic_points
from .topology import (CELL_NODES, LONE, Structure, connections, device_lines, farads, port_nodes, structure,
                       subcircuits, wire_loads)
from .verdict import LIMIT, PREFIX, Comparison, compare, judge, pending_rows
from .writer import cell, markdown, side_by_side, span, text_table, wiring_table
