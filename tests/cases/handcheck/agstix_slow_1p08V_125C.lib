/* agstix_slow_1p08V_125C: the hand-check case cells at slow (ss, 1.08 V, 125 C), a test input for the edge
   difference in the form of agstix char's Liberty with 2 x 2 energy tables. The reference entry holds
   1.1 times the hand energy of each edge and every other entry a difference of 2 times the hand figure.
   Written by PYTHONPATH=. .venv/bin/python tests/cases/handcheck/write_liberty.py */
library (agstix_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  power_lut_template (energy_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0966" \
    );
    index_2 ( \
      "0.001, 0.0234" \
    );
  }
  cell (agstix_case_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0234;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          index_1 ( \
            "0.0186, 0.0966" \
          );
          index_2 ( \
            "0.001, 0.0234" \
          );
          values ( \
            "0.015, 0.015", \
            "0.015, 0.007044" \
          );
        }
        fall_power (energy_template_2x2) {
          index_1 ( \
            "0.0186, 0.0966" \
          );
          index_2 ( \
            "0.001, 0.0234" \
          );
          values ( \
            "-0.002679, -0.002679", \
            "-0.002679, -0.002679" \
          );
        }
      }
    }
  }
  cell (agstix_case_2) {
    area : 9.072;
    pin (A) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.0468;
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          index_1 ( \
            "0.0186, 0.0966" \
          );
          index_2 ( \
            "0.001, 0.0468" \
          );
          values ( \
            "-0.0006821, -0.0006821", \
            "-0.0006821, 0.003334" \
          );
        }
        fall_power (energy_template_2x2) {
          index_1 ( \
            "0.0186, 0.0966" \
          );
          index_2 ( \
            "0.001, 0.0468" \
          );
          values ( \
            "0.008242, 0.008242", \
            "0.008242, 0.008242" \
          );
        }
      }
    }
  }
}
