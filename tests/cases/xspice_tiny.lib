/* Hand-made Liberty for the netlist conversion tests: every table is linear,
   a + b*slew + c*load, so that any point can be worked out by hand. */
library (xspice_tiny_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  nom_temperature : 25;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.1");
    index_2 ("0.01, 0.11");
  }
  cell (sg13g2_inv_1) {
    area : 10;
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.08, 0.28", \
            "0.18, 0.38" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.045, 0.145", \
            "0.095, 0.195" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.041, 0.241", \
            "0.051, 0.251" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 10;
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.095, 0.345", \
            "0.195, 0.445" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.082, 0.382", \
            "0.102, 0.402" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.42", \
            "0.22, 0.52" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.102, 0.502", \
            "0.122, 0.522" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.095, 0.345", \
            "0.195, 0.445" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.082, 0.382", \
            "0.102, 0.402" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.12, 0.42", \
            "0.22, 0.52" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.102, 0.502", \
            "0.122, 0.522" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
  }
  cell (sg13g2_nand2b_1) {
    area : 10;
    pin (Y) {
      direction : output;
      function : "!(!A_N*B)";
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.125, 0.375", \
            "0.225, 0.475" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.082, 0.382", \
            "0.102, 0.402" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.11, 0.41", \
            "0.21, 0.51" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.102, 0.502", \
            "0.122, 0.522" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.125, 0.375", \
            "0.225, 0.475" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.082, 0.382", \
            "0.102, 0.402" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.11, 0.41", \
            "0.21, 0.51" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.102, 0.502", \
            "0.122, 0.522" \
          );
        }
      }
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 10;
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.15, 0.55", \
            "0.25, 0.65" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.132, 0.632", \
            "0.152, 0.652" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.08, 0.28", \
            "0.18, 0.38" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.15, 0.55", \
            "0.25, 0.65" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.132, 0.632", \
            "0.152, 0.652" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.08, 0.28", \
            "0.18, 0.38" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.25, 0.65", \
            "0.35, 0.75" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.132, 0.632", \
            "0.152, 0.652" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.07, 0.27", \
            "0.17, 0.37" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.004;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.004;
    }
  }
  cell (sg13g2_o21ai_1) {
    area : 10;
    pin (Y) {
      direction : output;
      function : "!((A1+A2)*B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.57", \
            "0.27, 0.67" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.132, 0.632", \
            "0.152, 0.652" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.3", \
            "0.2, 0.4" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.57", \
            "0.27, 0.67" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.132, 0.632", \
            "0.152, 0.652" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.3", \
            "0.2, 0.4" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.17, 0.57", \
            "0.27, 0.67" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.132, 0.632", \
            "0.152, 0.652" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.1, 0.3", \
            "0.2, 0.4" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.072, 0.372", \
            "0.092, 0.392" \
          );
        }
      }
    }
    pin (A1) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0035;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0035;
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 10;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ( \
            "0.34, 0.64", \
            "0.44, 0.74" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
            "0.082, 0.382", \
            "0.102, 0.402" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.39, 0.69", \
            "0.49, 0.79" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.062, 0.262", \
            "0.082, 0.282" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ( \
            "0.29, 0.59", \
            "0.39, 0.69" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
            "0.062, 0.262", \
            "0.082, 0.282" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CLK) {
      direction : input;
        clock : true;
      capacitance : 0.0025;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
    }
  }
  cell (sg13g2_fill_1) {
    area : 1;
  }
}
