/* zirc test case: a made-up Liberty of two cells for the cell reader; its numbers describe no real cell */
library ("zirc_two_cells") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  operating_conditions ("typical") {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
  }
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;

  cell ("made_up__ebufn") {
    area : 10.0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin (VNB) {
      pg_type : pwell;
    }
    pg_pin (VPB) {
      pg_type : nwell;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Z) {
      direction : output;
      function : "(A)";
      three_state : "(TE_B)";
      timing () {
        related_pin : "A";
        cell_rise ("made_up_2x2") {
          index_1 ("0.01, 0.1");
          values ("0.1, 0.2", \
                  "0.3, 0.4");
        }
      }
    }
  }

  cell (made_up__nand3) {
    area : 6.0;
    pg_pin (VGND) {
      pg_type : primary_ground;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (C) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A) | (!B) | (!C)";
    }
  }
}
