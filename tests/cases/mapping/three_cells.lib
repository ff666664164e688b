/* zirc test case: a made-up Liberty of three cells for the mapping bench; its numbers describe no real cell */
library (zirc_three_cells) {
  technology (cmos);
  delay_model : table_lookup;
  revision : 1.0;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  operating_conditions (zirc_typical) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25.0;
  }
  default_operating_conditions : zirc_typical;

  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;

  default_max_transition : 1.5;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_fanout_load : 1.0;
  default_cell_leakage_power : 0.0;
  default_leakage_power_density : 0.0;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.2");
  }

  cell (sky130_fd_sc_hd__buf_8) {
    area : 11.0;
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.10, 0.30", "0.15, 0.35");
        }
        rise_transition (delay_2x2) {
          values ("0.02, 0.40", "0.04, 0.42");
        }
        cell_fall (delay_2x2) {
          values ("0.12, 0.28", "0.17, 0.33");
        }
        fall_transition (delay_2x2) {
          values ("0.02, 0.30", "0.04, 0.32");
        }
      }
    }
  }

  cell (sky130_fd_sc_hd__ebufn_4) {
    area : 12.5;
    pin (A) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0065;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.14, 0.45", "0.19, 0.50");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.60", "0.05, 0.62");
        }
        cell_fall (delay_2x2) {
          values ("0.16, 0.40", "0.21, 0.45");
        }
        fall_transition (delay_2x2) {
          values ("0.03, 0.45", "0.05, 0.47");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          values ("0.20, 0.52", "0.24, 0.56");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.60", "0.05, 0.62");
        }
        cell_fall (delay_2x2) {
          values ("0.22, 0.48", "0.26, 0.52");
        }
        fall_transition (delay_2x2) {
          values ("0.03, 0.45", "0.05, 0.47");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          values ("0.09, 0.11", "0.12, 0.14");
        }
        cell_fall (delay_2x2) {
          values ("0.10, 0.12", "0.13, 0.15");
        }
        rise_transition (scalar) {
          values ("0.0");
        }
        fall_transition (scalar) {
          values ("0.0");
        }
      }
    }
  }

  cell (sky130_fd_sc_hd__nand3_2) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.0045;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0046;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0047;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C)";
      max_capacitance : 0.2;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.05, 0.60", "0.09, 0.64");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.90", "0.06, 0.92");
        }
        cell_fall (delay_2x2) {
          values ("0.06, 0.50", "0.10, 0.54");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.70", "0.07, 0.72");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.06, 0.61", "0.10, 0.65");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.90", "0.06, 0.92");
        }
        cell_fall (delay_2x2) {
          values ("0.07, 0.52", "0.11, 0.56");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.70", "0.07, 0.72");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.07, 0.62", "0.11, 0.66");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.90", "0.06, 0.92");
        }
        cell_fall (delay_2x2) {
          values ("0.08, 0.54", "0.12, 0.58");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.70", "0.07, 0.72");
        }
      }
    }
  }
}
