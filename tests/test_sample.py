"""Written library against its committed sample"""

import pytest

from drat.sample import SampleError, check, compare

SAMPLE = """/* Written for the sample comparison's tests */
library (macro__tt) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pF) ;
  voltage_map (VCCD1, 1.8) ;
  voltage_map (VSSD1, 0) ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.5") ;
    index_2 ("0.005, 0.05") ;
  }
  cell (macro) {
    area : 100.5 ;
    pin (clk0) {
      direction : input ;
      clock : true ;
      capacitance : 0.002 ;
    }
    bus (dout0) {
      bus_type : data ;
      direction : output ;
      pin (dout0[3:0]) {
        timing () {
          related_pin : clk0 ;
          timing_type : falling_edge ;
          timing_sense : non_unate ;
          cell_rise (delay_2x2) {
            values ("1.0, 1.2", \\
                    "0.1, 1.5") ;
          }
        }
        timing () {
          related_pin : clk0 ;
          timing_type : rising_edge ;
          when : "!csb0" ;
          cell_fall (delay_2x2) {
            values ("0.3, 0.4", \\
                    "0.5, 0.6") ;
          }
        }
      }
    }
  }
}
"""

RELEASE = SAMPLE[SAMPLE.index("        timing () {\n          related_pin : clk0 ;\n          timing_type : rising_edge"):
                 SAMPLE.index("      }\n    }\n  }\n}")]


def written(tmp_path, text, name="written.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture
def sample(tmp_path):
    return written(tmp_path, SAMPLE, "sample.lib")


def differences(tmp_path, sample, text):
    found = compare(written(tmp_path, text), sample)
    print(found)
    return found


def test_same_library_passes(tmp_path, sample):
    assert differences(tmp_path, sample, SAMPLE) == []
    check(written(tmp_path, SAMPLE), sample)


def test_comments_and_layout_do_not_count(tmp_path, sample):
    text = SAMPLE.replace("/* Written for", "/* Another command wrote").replace("area : 100.5 ;", "area :   100.50 ;")
    assert differences(tmp_path, sample, text) == []


def test_missing_arc(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace(RELEASE, ""))
    assert len(found) == 1 and "timing (clk0, rising_edge, !csb0) is missing" in found[0]
    with pytest.raises(SampleError, match="in 1 places, first: .*rising_edge, !csb0\\) is missing"):
        check(written(tmp_path, SAMPLE.replace(RELEASE, "")), sample)


def test_extra_arc(tmp_path, sample):
    extra = RELEASE.replace("clk0", "clk1")
    found = differences(tmp_path, sample, SAMPLE.replace(RELEASE, RELEASE + extra))
    assert len(found) == 1 and "timing (clk1, rising_edge, !csb0) is extra" in found[0]


def test_changed_when_is_another_arc(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace('"!csb0"', '"csb0"'))
    assert len(found) == 2 and "missing" in found[0] and "extra" in found[1]


def test_changed_attribute(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace("non_unate", "positive_unate"))
    assert len(found) == 1 and "timing_sense is 'positive_unate', the sample 'non_unate'" in found[0]


def test_missing_and_extra_attribute(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace("      clock : true ;\n", "      max_transition : 2 ;\n"))
    assert len(found) == 2 and "clock is missing" in found[0] and "max_transition is extra" in found[1]


def test_missing_pin(tmp_path, sample):
    text = SAMPLE.replace("    pin (clk0) {\n      direction : input ;\n      clock : true ;\n"
                          "      capacitance : 0.002 ;\n    }\n", "")
    found = differences(tmp_path, sample, text)
    assert len(found) == 1 and "pin (clk0) is missing" in found[0]


def test_other_library_name(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace("library (macro__tt)", "library (macro__ff)"))
    assert found == ["the written library is library (macro__ff), the sample library (macro__tt)"]


@pytest.mark.parametrize("value, passes", [
    ("1.0099", True), ("0.9901", True), ("1.0101", False), ("0.9899", False)])
def test_table_value_bound_of_one_percent(tmp_path, sample, value, passes):
    found = differences(tmp_path, sample, SAMPLE.replace('values ("1.0, 1.2"', f'values ("{value}, 1.2"'))
    assert (found == []) == passes
    if not passes:
        assert "cell_rise (delay_2x2): values[0]" in found[0]


# 0.1 ns: 1 % is 1 ps, so the 2 ps floor sets the bound
@pytest.mark.parametrize("value, passes", [
    ("0.1019", True), ("0.0981", True), ("0.1021", False), ("0.0979", False)])
def test_table_value_bound_of_two_picoseconds(tmp_path, sample, value, passes):
    found = differences(tmp_path, sample, SAMPLE.replace('"0.1, 1.5"', f'"{value}, 1.5"'))
    assert (found == []) == passes
    if not passes:
        assert "values[2]" in found[0] and "bound 0.002" in found[0]


# A capacitance is no time, so it has the 1 % bound alone
@pytest.mark.parametrize("value, passes", [
    ("0.002019", True), ("0.001981", True), ("0.002021", False), ("0.001979", False)])
def test_capacitance_bound(tmp_path, sample, value, passes):
    found = differences(tmp_path, sample, SAMPLE.replace("capacitance : 0.002 ;", f"capacitance : {value} ;"))
    assert (found == []) == passes


def test_index_of_template_has_no_time_floor(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace('index_1 ("0.01, 0.5")', 'index_1 ("0.0115, 0.5")'))
    assert len(found) == 1 and "index_1[0] is 0.0115" in found[0]


def test_first_difference_in_sample_order(tmp_path, sample):
    text = SAMPLE.replace("area : 100.5", "area : 120").replace("non_unate", "positive_unate")
    with pytest.raises(SampleError, match="in 2 places, first: .*area is 120"):
        check(written(tmp_path, text), sample)
    text = SAMPLE.replace("non_unate", "positive_unate").replace('"0.5, 0.6"', '"0.5, 0.7"')
    with pytest.raises(SampleError, match="in 2 places, first: .*timing_sense"):
        check(written(tmp_path, text), sample)


def test_value_count_differs(tmp_path, sample):
    found = differences(tmp_path, sample, SAMPLE.replace('"0.5, 0.6"', '"0.5, 0.6, 0.7"'))
    assert len(found) == 1 and "values has 5 items, the sample 4" in found[0]


@pytest.mark.parametrize("broken", [SAMPLE[:-3], SAMPLE.replace("area : 100.5 ;", "area : 100.5 ;;}")])
def test_garbled_sample_fails(tmp_path, broken):
    with pytest.raises(SampleError, match="sample .* does not parse as Liberty"):
        compare(written(tmp_path, SAMPLE), written(tmp_path, broken, "sample.lib"))


def test_garbled_written_library_fails(tmp_path, sample):
    with pytest.raises(SampleError, match="written library .* does not parse as Liberty"):
        compare(written(tmp_path, SAMPLE[:-3]), sample)


def test_missing_files_fail(tmp_path, sample):
    with pytest.raises(SampleError, match="no such sample"):
        compare(written(tmp_path, SAMPLE), tmp_path / "none.lib")
    with pytest.raises(SampleError, match="no such written library"):
        compare(tmp_path / "none.lib", sample)


def test_sample_without_time_unit_fails(tmp_path):
    text = SAMPLE.replace('  time_unit : "1ns" ;\n', "")
    with pytest.raises(SampleError, match="0 time_unit attributes"):
        compare(written(tmp_path, SAMPLE), written(tmp_path, text, "sample.lib"))
