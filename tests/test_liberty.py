# Liberty view of the dac6 macro

import shutil
import subprocess

import pytest

from bectil import liberty

LEF = """VERSION 5.7 ;
MACRO dac6
  CLASS BLOCK ;
  FOREIGN dac6 ;
  ORIGIN 0 0 ;
  SIZE 20.160 BY 15.120 ;
  PIN D0
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 3.210 0.000 3.510 2.300 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 6.570 0.000 6.870 2.300 ;
    END
  END D1
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 8.000 1.200 8.500 ;
    END
  END IBIAS
  PIN IOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 19.160 8.000 20.160 8.500 ;
    END
  END IOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 13.000 20.160 14.600 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 0.500 20.160 2.100 ;
    END
  END VSS
END dac6
END LIBRARY
"""

CORNERS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
"""

RUN = """pincap tt: cin_d0_ff=3.0056, cin_d1_ff=2.9975
row code_input_capacitance_d0, met: 3.00558 fF (at most 50) at tt
pincap ss_cold: cin_d0_ff=2.96, cin_d1_ff=12.5
"""

EXPECTED_SS_COLD = """/* dac6 at ss_cold: 1.08 V, 0 C, ss process.
   Written by bectil/liberty.py from pincap.log. No timing arcs. */
library (dac6_ss_cold) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 0;
  nom_voltage : 1.08;
  operating_conditions (ss_cold) {
    process : 1;
    temperature : 0;
    voltage : 1.08;
  }
  default_operating_conditions : ss_cold;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  cell (dac6) {
    area : 304.8192;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (D0) {
      direction : input;
      capacitance : 0.002960;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D1) {
      direction : input;
      capacitance : 0.012500;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (IBIAS) {
      direction : input;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (IOUT) {
      direction : output;
      is_analog : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
"""


@pytest.fixture
def views(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "dac6.lef").write_text(LEF)
    (tmp_path / "corners.toml").write_text(CORNERS)
    (tmp_path / "pincap.log").write_text(RUN)
    return tmp_path


def run(corner="ss_cold", capacitance="pincap.log", lef="dac6.lef", corners="corners.toml"):
    return liberty.main(["--lef", lef, "--corner", corner, "--corners", corners,
                         "--capacitance", capacitance, "--out", "dac6.lib"])


def test_known_views_give_the_known_liberty(views, capsys):
    assert run() == 0
    assert (views / "dac6.lib").read_text() == EXPECTED_SS_COLD
    assert "wrote dac6.lib: ss_cold, 1.08 V, 0 C" in capsys.readouterr().out


def test_each_corner_takes_its_own_line(views):
    assert run("tt") == 0
    text = (views / "dac6.lib").read_text()
    assert "nom_temperature : 27;" in text
    assert "nom_voltage : 1.2;" in text
    assert "capacitance : 0.003006;" in text


def test_lef_reader_takes_size_directions_and_uses(views):
    macro = liberty.read_lef(views / "dac6.lef")
    assert (macro.width, macro.height) == (20.16, 15.12)
    assert [(pin.name, pin.direction, pin.use) for pin in macro.pins] == [
        ("D0", "input", "SIGNAL"), ("D1", "input", "SIGNAL"), ("IBIAS", "input", "ANALOG"),
        ("IOUT", "output", "ANALOG"), ("VDD", "inout", "POWER"), ("VSS", "inout", "GROUND")]
    assert liberty.code_pins(macro) == ["D0", "D1"]


@pytest.mark.parametrize("text, message", [
    ("", "expected one line starting 'pincap ss_cold:', found 0"),
    ("pincap ss_cold: cin_d0_ff=2.96\n", "no cin_d1_ff for pin D1 at ss_cold"),
    ("pincap ss_cold: cin_d0_ff=2.96, cin_d1_ff=lots\n", "cin_d1_ff = 'lots' is not a number"),
    ("pincap ss_cold: cin_d0_ff=2.96 cin_d1_ff=3\n", "is not 'name=value'"),
    ("pincap ss_cold: cin_d0_ff=2.96, cin_d1_ff=nan\n", "cin_d1_ff = nan is not a positive capacitance"),
    ("pincap ss_cold: cin_d0_ff=2.96, cin_d1_ff=-1\n", "cin_d1_ff = -1 is not a positive capacitance"),
    ("pincap ss_cold: cin_d0_ff=2.96, cin_d1_ff=3\npincap ss_cold: cin_d0_ff=2.96, cin_d1_ff=3\n",
     "found 2"),
])
def test_bad_capacitance_file_fails_with_a_clear_error(views, capsys, text, message):
    (views / "pincap.log").write_text(text)
    assert run() == 1
    error = capsys.readouterr().err
    assert error.startswith("error: pincap.log")
    assert message in error
    assert not (views / "dac6.lib").exists()


def test_missing_capacitance_file_fails(views, capsys):
    assert run(capacitance="absent.log") == 1
    assert "absent.log: cannot read the capacitance file" in capsys.readouterr().err
    assert not (views / "dac6.lib").exists()


@pytest.mark.parametrize("old, new, message", [
    ("SIZE 20.160 BY 15.120 ;", "", "MACRO dac6 has no SIZE"),
    ("SIZE 20.160 BY 15.120 ;", "SIZE 20.160 BY wide ;", "is not a pair of numbers"),
    ("    DIRECTION OUTPUT ;\n", "", "pin IOUT has no DIRECTION"),
    ("    USE GROUND ;\n", "", "no pin with USE GROUND"),
    ("MACRO dac6", "MACRO dac7", "no MACRO dac6"),
])
def test_bad_lef_fails_with_a_clear_error(views, capsys, old, new, message):
    (views / "dac6.lef").write_text(LEF.replace(old, new))
    assert run() == 1
    assert message in capsys.readouterr().err


def test_unknown_corner_fails(views, capsys):
    assert run("ff_hot") == 1
    assert "no corner named ff_hot" in capsys.readouterr().err


def test_opensta_and_yosys_read_it_without_warning(views):
    assert run() == 0
    openroad = shutil.which("openroad")
    yosys = shutil.which("yosys")
    if openroad is None or yosys is None:
        pytest.fail("openroad and yosys are needed to read the Liberty")
    (views / "read.tcl").write_text("read_liberty dac6.lib\n"
                                    "puts \"cells [llength [get_lib_cells dac6_ss_cold/dac6]]\"\n")
    result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", "read.tcl"],
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "cells 1" in output
    assert "warning" not in output.lower()
    result = subprocess.run([yosys, "-p", "read_liberty -lib dac6.lib"], capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "warning" not in output.lower()
