/* A test input for tests/test_verilog.py, not a characterised library: two cells in the shape of the
   kit's Liberty, with made-up tables. Each reference entry (the second slew and the second load)
   lies a ten-thousandth of a picosecond to one side of a half picosecond. */
library (agstix_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (agstix_inv_2) {
    area : 7.2576;
    cell_leakage_power : 118.4;
    leakage_power () {
      value : 152.7;
      when : "A&!Y";
    }
    leakage_power () {
      value : 84.1;
      when : "!A&Y";
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0297582, 0.123719, 0.187704, 0.293515, 0.470675, 0.765927, 1.25799", \
            "0.0578538, 0.1514999, 0.215922, 0.321772, 0.498985, 0.794303, 1.28646", \
            "0.0857273, 0.179835, 0.24387, 0.349745, 0.526988, 0.822348, 1.31455", \
            "0.141685, 0.235875, 0.299937, 0.405848, 0.583138, 0.878558, 1.37084", \
            "0.25381, 0.348118, 0.41222, 0.518183, 0.69554, 0.991046, 1.48344", \
            "0.477831, 0.572308, 0.636468, 0.742504, 0.919957, 1.21559, 1.70814", \
            "0.925856, 1.02057, 1.08481, 1.19096, 1.36855, 1.66435, 2.15713" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0179962, 0.176077, 0.283742, 0.461793, 0.759913, 1.25677, 2.08483", \
            "0.0328318, 0.191004, 0.2987, 0.47679, 0.774963, 1.27188, 2.10003", \
            "0.0475473, 0.205775, 0.31349, 0.491605, 0.789808, 1.28677, 2.11497", \
            "0.0770873, 0.235397, 0.343139, 0.52129, 0.81954, 1.31656, 2.14484", \
            "0.136274, 0.294702, 0.402484, 0.580687, 0.879004, 1.37611, 2.20451", \
            "0.254521, 0.413118, 0.520958, 0.699234, 0.997647, 1.49488, 2.32343", \
            "0.490998, 0.649835, 0.757757, 0.936138, 1.23469, 1.73209, 2.56088" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0269502, 0.109461, 0.165646, 0.258557, 0.414117, 0.673369, 1.10544", \
            "0.0527058, 0.1355001, 0.191524, 0.284474, 0.440087, 0.699405, 1.13156", \
            "0.0782573, 0.160915, 0.21715, 0.310125, 0.465768, 0.725128, 1.15733", \
            "0.129553, 0.212293, 0.268555, 0.361566, 0.517256, 0.776676, 1.20896", \
            "0.232336, 0.315194, 0.371496, 0.464559, 0.620316, 0.879822, 1.31222", \
            "0.437691, 0.520718, 0.577078, 0.670214, 0.826067, 1.0857, 1.51825", \
            "0.848384, 0.931651, 0.988093, 1.08133, 1.23732, 1.49713, 1.92991" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0144022, 0.133553, 0.214698, 0.348889, 0.573569, 0.948021, 1.57209", \
            "0.0261178, 0.14536, 0.226536, 0.360766, 0.585499, 0.960017, 1.58417", \
            "0.0377373, 0.157035, 0.23823, 0.372485, 0.597248, 0.971808, 1.59601", \
            "0.0610613, 0.180441, 0.261663, 0.395954, 0.620764, 0.995384, 1.61967", \
            "0.107792, 0.22729, 0.308552, 0.442895, 0.667772, 1.04248, 1.66687", \
            "0.201151, 0.320818, 0.402138, 0.536554, 0.761527, 1.13636, 1.76091", \
            "0.387852, 0.507759, 0.589161, 0.723682, 0.948792, 1.3238, 1.94858" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00571;
      rise_capacitance : 0.00582;
      fall_capacitance : 0.00560;
      max_transition : 2.5074;
    }
  }
  cell (agstix_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 61.9;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0410853, 0.153151, 0.231176, 0.360207, 0.576247, 0.936299, 1.53637", \
            "0.0707473, 0.1825001, 0.260954, 0.390024, 0.606117, 0.966235, 1.56639", \
            "0.100173, 0.212375, 0.29045, 0.419545, 0.635668, 0.995828, 1.59603", \
            "0.159245, 0.271523, 0.349625, 0.478756, 0.694926, 1.05515, 1.65543", \
            "0.277605, 0.389994, 0.468136, 0.597319, 0.813556, 1.17386, 1.77426", \
            "0.514082, 0.626628, 0.704828, 0.834084, 1.05042, 1.41085, 2.0114", \
            "0.987012, 1.09978, 1.17806, 1.30742, 1.52389, 1.8845, 2.48528" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0245233, 0.194829, 0.313414, 0.509525, 0.837885, 1.38514, 2.2972", \
            "0.0409253, 0.211316, 0.329932, 0.526082, 0.854495, 1.40181, 2.31397", \
            "0.0571928, 0.227635, 0.34627, 0.542445, 0.870888, 1.41825, 2.33045", \
            "0.0898466, 0.260365, 0.379027, 0.575238, 0.903728, 1.45115, 2.36343", \
            "0.155269, 0.325898, 0.4446, 0.640863, 0.96942, 1.51693, 2.42932", \
            "0.285972, 0.456758, 0.575518, 0.771854, 1.10051, 1.64814, 2.56069", \
            "0.547354, 0.718363, 0.837205, 1.03365, 1.36244, 1.91024, 2.82302" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360833, 0.132469, 0.199574, 0.310545, 0.496345, 0.805997, 1.32206", \
            "0.0602853, 0.1564999, 0.223892, 0.334902, 0.520755, 0.830473, 1.34663", \
            "0.0842928, 0.180815, 0.24797, 0.359005, 0.544888, 0.854648, 1.37085", \
            "0.132487, 0.229085, 0.296267, 0.407338, 0.593268, 0.903088, 1.41937", \
            "0.229049, 0.325758, 0.39298, 0.504103, 0.6901, 1.00001, 1.5164", \
            "0.421972, 0.518838, 0.586118, 0.697314, 0.883407, 1.19344, 1.70999", \
            "0.807794, 0.904883, 0.972245, 1.08355, 1.26978, 1.57998, 2.09676" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0187213, 0.155427, 0.250612, 0.408023, 0.671583, 1.11084, 1.8429", \
            "0.0296633, 0.166454, 0.26167, 0.41912, 0.682733, 1.12205, 1.8542", \
            "0.0405128, 0.177355, 0.27259, 0.430065, 0.693708, 1.13307, 1.86527", \
            "0.0622886, 0.199207, 0.294469, 0.45198, 0.71567, 1.15509, 1.88737", \
            "0.105913, 0.242942, 0.338244, 0.495807, 0.759564, 1.19907, 1.93147", \
            "0.193062, 0.330248, 0.425608, 0.583244, 0.847097, 1.28673, 2.01928", \
            "0.367336, 0.504745, 0.600187, 0.757928, 1.02192, 1.46172, 2.19451" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0468433, 0.163389, 0.244534, 0.378725, 0.603405, 0.977857, 1.60192", \
            "0.0788453, 0.1954999, 0.276652, 0.410882, 0.635615, 1.01013, 1.63429", \
            "0.110593, 0.227275, 0.30847, 0.442725, 0.667488, 1.04205, 1.66625", \
            "0.174327, 0.291085, 0.372307, 0.506598, 0.731408, 1.10603, 1.73031", \
            "0.302029, 0.418898, 0.50016, 0.634503, 0.85938, 1.23409, 1.85848", \
            "0.557172, 0.674198, 0.755518, 0.889934, 1.11491, 1.48974, 2.11429", \
            "1.06743, 1.18468, 1.26608, 1.40061, 1.62572, 2.00072, 2.6255" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258093, 0.198355, 0.3185, 0.517191, 0.849871, 1.40432, 2.32839", \
            "0.0429913, 0.215622, 0.335798, 0.534528, 0.867261, 1.42178, 2.34593", \
            "0.0600328, 0.232715, 0.35291, 0.551665, 0.884428, 1.43899, 2.36319", \
            "0.0942406, 0.266999, 0.387221, 0.586012, 0.918822, 1.47344, 2.39773", \
            "0.162777, 0.335646, 0.455908, 0.654751, 0.987628, 1.54233, 2.46673", \
            "0.299702, 0.472728, 0.593048, 0.791964, 1.12494, 1.67977, 2.60432", \
            "0.573528, 0.746777, 0.867179, 1.0662, 1.39931, 1.95432, 2.8791" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419273, 0.140553, 0.209218, 0.322769, 0.512889, 0.829741, 1.35781", \
            "0.0692493, 0.1675001, 0.236656, 0.350246, 0.540419, 0.857337, 1.38549", \
            "0.0963528, 0.195115, 0.26383, 0.377445, 0.567648, 0.884608, 1.41281", \
            "0.150763, 0.249601, 0.318343, 0.431994, 0.622244, 0.939264, 1.46755", \
            "0.259781, 0.35873, 0.427512, 0.541215, 0.731532, 1.04864, 1.57703", \
            "0.477592, 0.576698, 0.645538, 0.759314, 0.949727, 1.26696, 1.79551", \
            "0.91319, 1.01252, 1.08144, 1.19532, 1.38587, 1.70328, 2.23206" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200073, 0.158953, 0.255698, 0.415689, 0.683569, 1.13002, 1.87409", \
            "0.0317293, 0.17076, 0.267536, 0.427566, 0.695499, 1.14202, 1.88617", \
            "0.0433528, 0.182435, 0.27923, 0.439285, 0.707248, 1.15381, 1.89801", \
            "0.0666826, 0.205841, 0.302663, 0.462754, 0.730764, 1.17738, 1.92167", \
            "0.113421, 0.25269, 0.349552, 0.509695, 0.777772, 1.22448, 1.96887", \
            "0.206792, 0.346218, 0.443138, 0.603354, 0.871527, 1.31836, 2.06291", \
            "0.39351, 0.533159, 0.630161, 0.790482, 1.05879, 1.5058, 2.25058" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00302;
      rise_capacitance : 0.00311;
      fall_capacitance : 0.00293;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00318;
      rise_capacitance : 0.00326;
      fall_capacitance : 0.00310;
      max_transition : 2.5074;
    }
  }
}
