/* ----------------------------------------------------------------------
   axstil_typ_nand2.lib    NAND2 on a 3x3 grid for the reader tests
   ---------------------------------------------------------------------- */

library (axstil_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.039, 0.108");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.001, 0.039, 0.108");
  }
  cell (axs_nand2_scmos_1) {
    area : 7.2576;
    cell_leakage_power : 81.2456;
    leakage_power () {
      value : 49.0589;
      when : "!A&!B";
    }
    leakage_power () {
      value : 67.7793;
      when : "!A&B";
    }
    leakage_power () {
      value : 43.355;
      when : "A*!B";
    }
    leakage_power () {
      value : 164.789;
      when : "A*B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0227, 0.1301, 0.3208", \
            "0.0542, 0.2134, 0.4079", \
            "0.0823, 0.3766, 0.6443" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0143, 0.1656, 0.4426", \
            "0.0438, 0.1844, 0.4455", \
            "0.0952, 0.2997, 0.5393" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0301, 0.1879, 0.4694", \
            "0.0658, 0.2702, 0.5538", \
            "0.1082, 0.4430, 0.7891" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0190, 0.2249, 0.6005", \
            "0.0467, 0.2396, 0.6020", \
            "0.0969, 0.3451, 0.6789" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0265, 0.1335, 0.3244", \
            "0.0659, 0.2176, 0.4117", \
            "0.1063, 0.3843, 0.6492" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0176, 0.1696, 0.4467", \
            "0.0472, 0.1878, 0.4498", \
            "0.1002, 0.3027, 0.5427" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0351, 0.1919, 0.4734", \
            "0.0740, 0.2640, 0.5476", \
            "0.1167, 0.4210, 0.7507" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.0183, 0.2249, 0.6001", \
            "0.0381, 0.2341, 0.6010", \
            "0.0889, 0.3095, 0.6535" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.00167, 0.00186, 0.00195", \
            "0.00168, 0.00186, 0.00196", \
            "0.00313, 0.00215, 0.00189" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.00235, 0.00273, 0.00262", \
            "0.00230, 0.00250, 0.00297", \
            "0.00363, 0.00274, 0.00243" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.00192, 0.00204, 0.00184", \
            "0.00188, 0.00191, 0.00193", \
            "0.00318, 0.00232, 0.00191" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.174, 0.6408");
          index_2 ("0.001, 0.039, 0.108");
          values ( \
            "0.00409, 0.00433, 0.00418", \
            "0.00383, 0.00414, 0.00410", \
            "0.00459, 0.00420, 0.00404" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00288593;
      rise_capacitance : 0.00292764;
      fall_capacitance : 0.00284422;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.00297812;
      rise_capacitance : 0.00309603;
      fall_capacitance : 0.0028602;
    }
  }
}
