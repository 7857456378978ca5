import os
import re
from pathlib import Path

import pytest

from kerrow import tools
from kerrow.liberty.reader import read_tables

LIBRARY = Path(__file__).parents[1] / "build" / "lib" / "kerrow__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__inv_1"
QUANTILE = 3
# path sigma from OpenSTA against the table's entry; a factor of 2 or the other edge's table is far outside
SIGMA_SHARE = 0.005
OTHER_EDGE = {"ocv_sigma_cell_fall": "ocv_sigma_cell_rise", "ocv_sigma_cell_rise": "ocv_sigma_cell_fall"}

ONE_INV = """module one_inv (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(y));
endmodule
"""

# pocv mode must be set before read_liberty: set after link_design, report_checks crashed
READ_ONLY = """sta::set_pocv_mode normal
read_liberty $::env(KERROW_LIB)
puts "kerrow_pocv_mode [sta::pocv_mode]"
"""

ARRIVALS = READ_ONLY + """read_verilog $::env(KERROW_VERILOG)
link_design one_inv
set_input_transition $::env(KERROW_SLEW_NS) [get_ports a]
set_load $::env(KERROW_LOAD_PF) [get_ports y]
foreach quantile {%(quantile)s 0} {
  sta::set_pocv_quantile $quantile
  foreach {from to} {rise fall fall rise} {
    puts "kerrow_path $from $quantile"
    report_checks -${from}_from [get_ports a] -${to}_to [get_ports y] -unconstrained -digits 10
  }
}
"""


def library_path():
    return LIBRARY


def _sta(tmp_path, script, **env):
    tcl = tmp_path / "pocv.tcl"
    tcl.write_text(script)
    run = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                    wait_s=120, env={**os.environ, "KERROW_LIB": str(library_path()), **env})
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "kerrow_pocv_mode normal" in output, output
    return output


def _sigma_table(kind):
    path = library_path()
    assert path.exists(), f"{path} is missing: build the library first"
    tables = read_tables(path, CELL)
    key = ("Y", "A", "negative_unate", None, kind)
    assert key in tables, f"{path}: {CELL} has no {kind} table from A to Y; the sigma tables are missing"
    return tables[key]


def _arrivals(output):
    """{(input edge, quantile): arrival at y, ns} from report_checks."""
    arrivals = {}
    for block in output.split("kerrow_path ")[1:]:
        edge, quantile = block.split()[:2]
        found = re.search(r"^\s*(\S+)\s+data arrival time$", block, re.M)
        assert found, block
        arrivals[(edge, int(quantile))] = float(found.group(1))
    return arrivals


def test_opensta_reads_sigma_tables_in_pocv_mode_without_warning(tmp_path):
    _sigma_table("ocv_sigma_cell_fall")
    output = _sta(tmp_path, READ_ONLY)
    assert "Warning" not in output and "Error" not in output, output


@pytest.mark.parametrize("input_edge, kind", [("rise", "ocv_sigma_cell_fall"), ("fall", "ocv_sigma_cell_rise")])
def test_path_sigma_is_the_table_entry(tmp_path, input_edge, kind):
    table = _sigma_table(kind)
    slew_ns, load_pf = table.index_1[1], table.index_2[1]
    sigma_ns = table.values[1][1]
    other_edge_ns = _sigma_table(OTHER_EDGE[kind]).lookup(slew_ns, load_pf)
    assert abs(other_edge_ns - sigma_ns) > 2 * SIGMA_SHARE * sigma_ns, "rise and fall sigma too close to tell apart"
    verilog = tmp_path / "one_inv.v"
    verilog.write_text(ONE_INV)
    output = _sta(tmp_path, ARRIVALS % {"quantile": QUANTILE}, KERROW_VERILOG=str(verilog),
                  KERROW_SLEW_NS=repr(slew_ns), KERROW_LOAD_PF=repr(load_pf))
    assert "Warning" not in output and "Error" not in output, output
    arrivals = _arrivals(output)
    path_sigma_ns = (arrivals[(input_edge, QUANTILE)] - arrivals[(input_edge, 0)]) / QUANTILE
    assert path_sigma_ns == pytest.approx(sigma_ns, rel=SIGMA_SHARE), output
