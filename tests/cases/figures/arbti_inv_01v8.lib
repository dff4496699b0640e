/* arbti_inv_01v8 of arbti_01v8__tt_025C_1v80, cut from the Liberty that
   python -m arbti characterise --cells arbti_inv_01v8,arbti_inv_01v8_lvt,arbti_inv_01v8_hvt,arbti_inv_g5v0d10v5
   wrote at commit bd9ae02 (ngspice-45); its pins, leakage and energy tables as written, the timing group left out */
library ("arbti_01v8__tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  cell ("arbti_inv_01v8") {
    area : 2.5024; /* estimate from the hd site (0.46 um x 2.72 um) and the device count */
    cell_leakage_power : 0.2555638;
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    leakage_power () {
      when : "!A";
      value : 0.003461794;
    }
    leakage_power () {
      when : "A";
      value : 0.5076659;
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.002142417;
      rise_capacitance : 0.002142483;
      fall_capacitance : 0.002142351;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        related_pin : "A";
        rise_power ("arbti_energy_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
          index_2 ("0.0005, 0.00085457, 0.00120914, 0.00206658, 0.00292402, 0.00396078, 0.00499754, 0.00707107, 0.0120854, 0.0170998, 0.0413519, 0.1");
          values ( \
            "0.004949026, 0.005050373, 0.00513381, 0.005283692, 0.005383497, 0.005465148, 0.005521185, 0.005593086, 0.005675174, 0.005712574, 0.005768574, 0.005783329", \
            "0.00486646, 0.004906877, 0.004968732, 0.005073271, 0.005149785, 0.005230608, 0.005306985, 0.005405706, 0.005536394, 0.005604574, 0.005715833, 0.005768929", \
            "0.004948755, 0.004953316, 0.004968875, 0.005003287, 0.005042253, 0.005088642, 0.005132565, 0.005210586, 0.005349193, 0.005438974, 0.005617373, 0.005720328", \
            "0.005304885, 0.005278017, 0.005258044, 0.005226414, 0.005208878, 0.005198747, 0.005196104, 0.005204645, 0.005253612, 0.005309193, 0.005491912, 0.005637528", \
            "0.00580514, 0.005748267, 0.005704443, 0.005625509, 0.005569813, 0.005520406, 0.005483563, 0.005434144, 0.005384112, 0.005376512, 0.005455191, 0.005594327", \
            "0.006349819, 0.0062669, 0.006201657, 0.00608305, 0.005997402, 0.005916225, 0.005853282, 0.005758323, 0.005625671, 0.005560471, 0.00551009, 0.005590726", \
            "0.007691555, 0.007556435, 0.007448514, 0.007250582, 0.007103626, 0.006963283, 0.00684976, 0.006670021, 0.006382029, 0.006199829, 0.005837508, 0.005696924", \
            "0.009097712, 0.008920023, 0.008774788, 0.00850536, 0.008303774, 0.008111141, 0.007953698, 0.007703039, 0.007285086, 0.007004427, 0.006348346, 0.005938122", \
            "0.01075924, 0.0105427, 0.01036147, 0.01001862, 0.009758261, 0.009509198, 0.009304955, 0.008979237, 0.008428984, 0.008047524, 0.007080584, 0.006343119", \
            "0.0124472, 0.01219933, 0.01198813, 0.01158039, 0.01126648, 0.0109636, 0.01071507, 0.01031825, 0.009645421, 0.009173242, 0.007919201, 0.006848917", \
            "0.01586597, 0.01557119, 0.01531303, 0.01479842, 0.01439055, 0.01399011, 0.01365843, 0.01312733, 0.01222518, 0.01158722, 0.009814416, 0.008099912" \
          );
        }
        fall_power ("arbti_energy_11x12") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.202392, 0.282311, 0.466527, 0.650743, 0.863056, 1.07537, 1.5");
          index_2 ("0.0005, 0.00085457, 0.00120914, 0.00206658, 0.00292402, 0.00396078, 0.00499754, 0.00707107, 0.0120854, 0.0170998, 0.0413519, 0.1");
          values ( \
            "-0.002186247, -0.002076348, -0.0019931, -0.001865237, -0.001789631, -0.001733537, -0.001697672, -0.001654873, -0.001609857, -0.001590678, -0.00156279, -0.001530499", \
            "-0.002402719, -0.002313696, -0.002237101, -0.002092857, -0.001993505, -0.001910383, -0.00185189, -0.001775935, -0.001688384, -0.001648586, -0.001588746, -0.001562902", \
            "-0.002526522, -0.002476298, -0.002429086, -0.002321587, -0.002232277, -0.002144256, -0.002073612, -0.001970852, -0.001831634, -0.001760315, -0.001640765, -0.001587649", \
            "-0.002386725, -0.002404203, -0.002409139, -0.002390418, -0.002353828, -0.002305927, -0.002258368, -0.002172546, -0.002023022, -0.001926854, -0.001735863, -0.001628852", \
            "-0.001998343, -0.002084014, -0.00214275, -0.002217807, -0.002245268, -0.00224956, -0.002239512, -0.002202934, -0.002100874, -0.002016, -0.00180635, -0.001668805", \
            "-0.001515303, -0.001651299, -0.001754202, -0.001919302, -0.002012104, -0.002073258, -0.002104256, -0.002121986, -0.002087244, -0.002031773, -0.0018446, -0.001694015", \
            "-0.000244545, -0.0004642944, -0.0006450424, -0.0009742383, -0.001203865, -0.001398, -0.001532835, -0.00169708, -0.001849708, -0.001888332, -0.001835536, -0.001710517", \
            "0.001127925, 0.0008482518, 0.0006114114, 0.0001587226, -0.0001803122, -0.0004909176, -0.0007257038, -0.001048151, -0.001424296, -0.001578253, -0.001722706, -0.001678162", \
            "0.002768183, 0.002437091, 0.002150693, 0.001586095, 0.001145282, 0.0007229505, 0.0003871723, -0.0001074044, -0.0007637881, -0.001074782, -0.001495418, -0.001588028", \
            "0.004443102, 0.004072392, 0.003746808, 0.003091719, 0.002566806, 0.002050496, 0.001628102, 0.0009794703, 4.369968e-05, -0.0004432632, -0.001184364, -0.001449361", \
            "0.007848325, 0.007420195, 0.007035787, 0.006240694, 0.005582473, 0.004914388, 0.00434955, 0.00344088, 0.001992721, 0.001135982, -0.0003602719, -0.001048092" \
          );
        }
      }
    }
  }
}
