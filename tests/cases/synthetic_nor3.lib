library ("pohit_synthetic_nor3") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    default_max_transition : 1.45;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 5.0000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0031000;
            rise_capacitance : 0.0032200;
            fall_capacitance : 0.0029800;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1700000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0295493, 0.0336893, 0.0451893, 0.0727893, 0.1463893, 0.3257893, 0.8087893", \
                    "0.0369660, 0.0411060, 0.0526060, 0.0802060, 0.1538060, 0.3332060, 0.8162060", \
                    "0.0520707, 0.0562107, 0.0677107, 0.0953107, 0.1689107, 0.3483107, 0.8313107", \
                    "0.0799739, 0.0841139, 0.0956139, 0.1232139, 0.1968139, 0.3762139, 0.8592139", \
                    "0.1349323, 0.1390723, 0.1505723, 0.1781723, 0.2517723, 0.4311723, 0.9141723", \
                    "0.2486395, 0.2527795, 0.2642795, 0.2918795, 0.3654795, 0.5448795, 1.0278795", \
                    "0.4434000, 0.4475400, 0.4590400, 0.4866400, 0.5602400, 0.7396400, 1.2226400");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0229685, 0.0257585, 0.0335085, 0.0521085, 0.1017085, 0.2226085, 0.5481085", \
                    "0.0282320, 0.0310220, 0.0387720, 0.0573720, 0.1069720, 0.2278720, 0.5533720", \
                    "0.0389514, 0.0417414, 0.0494914, 0.0680914, 0.1176914, 0.2385914, 0.5640914", \
                    "0.0587537, 0.0615437, 0.0692937, 0.0878937, 0.1374937, 0.2583937, 0.5838937", \
                    "0.0977565, 0.1005465, 0.1082965, 0.1268965, 0.1764965, 0.2973965, 0.6228965", \
                    "0.1784519, 0.1812419, 0.1889919, 0.2075919, 0.2571919, 0.3780919, 0.7035919", \
                    "0.3166691, 0.3194591, 0.3272091, 0.3458091, 0.3954091, 0.5163091, 0.8418091");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0207386, 0.0286046, 0.0504546, 0.1028946, 0.2427346, 0.5835946, 1.5012946", \
                    "0.0244470, 0.0323130, 0.0541630, 0.1066030, 0.2464430, 0.5873030, 1.5050030", \
                    "0.0319993, 0.0398653, 0.0617153, 0.1141553, 0.2539953, 0.5948553, 1.5125553", \
                    "0.0459510, 0.0538170, 0.0756670, 0.1281070, 0.2679470, 0.6088070, 1.5265070", \
                    "0.0734302, 0.0812962, 0.1031462, 0.1555862, 0.2954262, 0.6362862, 1.5539862", \
                    "0.1302838, 0.1381498, 0.1599998, 0.2124398, 0.3522798, 0.6931398, 1.6108398", \
                    "0.2276640, 0.2355300, 0.2573800, 0.3098200, 0.4496600, 0.7905200, 1.7082200");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0154163, 0.0201593, 0.0333343, 0.0649543, 0.1492743, 0.3548043, 0.9081543", \
                    "0.0180480, 0.0227910, 0.0359660, 0.0675860, 0.1519060, 0.3574360, 0.9107860", \
                    "0.0234077, 0.0281507, 0.0413257, 0.0729457, 0.1572657, 0.3627957, 0.9161457", \
                    "0.0333089, 0.0380519, 0.0512269, 0.0828469, 0.1671669, 0.3726969, 0.9260469", \
                    "0.0528102, 0.0575532, 0.0707282, 0.1023482, 0.1866682, 0.3921982, 0.9455482", \
                    "0.0931580, 0.0979010, 0.1110760, 0.1426960, 0.2270160, 0.4325460, 0.9858960", \
                    "0.1622665, 0.1670095, 0.1801845, 0.2118045, 0.2961245, 0.5016545, 1.0550045");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor3_2") {
        area : 12.5000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0056000;
            rise_capacitance : 0.0058100;
            fall_capacitance : 0.0053900;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0056600;
            rise_capacitance : 0.0059000;
            fall_capacitance : 0.0054200;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0057100;
            rise_capacitance : 0.0059700;
            fall_capacitance : 0.0054500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B&!C)";
            max_capacitance : 0.2000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0665573, 0.0727633, 0.0888989, 0.1310997, 0.2428077, 0.5344897, 1.3040337", \
                    "0.0757731, 0.0819791, 0.0981147, 0.1403155, 0.2520235, 0.5437055, 1.3132495", \
                    "0.0945419, 0.1007479, 0.1168835, 0.1590843, 0.2707923, 0.5624743, 1.3320183", \
                    "0.1292139, 0.1354199, 0.1515555, 0.1937563, 0.3054643, 0.5971463, 1.3666903", \
                    "0.1975042, 0.2037102, 0.2198458, 0.2620466, 0.3737546, 0.6654366, 1.4349806", \
                    "0.3387946, 0.3450006, 0.3611362, 0.4033370, 0.5150450, 0.8067270, 1.5762710", \
                    "0.5808002, 0.5870062, 0.6031418, 0.6453426, 0.7570506, 1.0487326, 1.8182766");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0302187, 0.0325727, 0.0386931, 0.0547003, 0.0970723, 0.2077103, 0.4996063", \
                    "0.0355946, 0.0379486, 0.0440690, 0.0600762, 0.1024482, 0.2130862, 0.5049822", \
                    "0.0465431, 0.0488971, 0.0550175, 0.0710247, 0.1133967, 0.2240347, 0.5159307", \
                    "0.0667684, 0.0691224, 0.0752428, 0.0912500, 0.1336220, 0.2442600, 0.5361560", \
                    "0.1066044, 0.1089584, 0.1150788, 0.1310860, 0.1734580, 0.2840960, 0.5759920", \
                    "0.1890238, 0.1913778, 0.1974982, 0.2135054, 0.2558774, 0.3665154, 0.6584114", \
                    "0.3301937, 0.3325477, 0.3386681, 0.3546753, 0.3970473, 0.5076853, 0.7995813");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0440557, 0.0558471, 0.0865047, 0.1666862, 0.3789314, 0.9331272, 2.3952608", \
                    "0.0486636, 0.0604550, 0.0911126, 0.1712942, 0.3835394, 0.9377352, 2.3998688", \
                    "0.0580480, 0.0698394, 0.1004970, 0.1806785, 0.3929237, 0.9471195, 2.4092531", \
                    "0.0753840, 0.0871754, 0.1178330, 0.1980146, 0.4102598, 0.9644556, 2.4265892", \
                    "0.1095291, 0.1213205, 0.1519782, 0.2321597, 0.4444049, 0.9986007, 2.4607343", \
                    "0.1801743, 0.1919657, 0.2226234, 0.3028049, 0.5150501, 1.0692459, 2.5313795", \
                    "0.3011771, 0.3129685, 0.3436262, 0.4238077, 0.6360529, 1.1902487, 2.6523823");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0192652, 0.0232670, 0.0336717, 0.0608839, 0.1329163, 0.3210009, 0.8172241", \
                    "0.0219532, 0.0259550, 0.0363597, 0.0635719, 0.1356043, 0.3236889, 0.8199121", \
                    "0.0274274, 0.0314292, 0.0418339, 0.0690461, 0.1410785, 0.3291631, 0.8253863", \
                    "0.0375401, 0.0415419, 0.0519466, 0.0791588, 0.1511912, 0.3392758, 0.8354990", \
                    "0.0574581, 0.0614599, 0.0718646, 0.0990768, 0.1711092, 0.3591938, 0.8554170", \
                    "0.0986678, 0.1026696, 0.1130743, 0.1402865, 0.2123189, 0.4004035, 0.8966267", \
                    "0.1692528, 0.1732546, 0.1836592, 0.2108715, 0.2829039, 0.4709885, 0.9672117");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0709115, 0.0775235, 0.0947147, 0.1396763, 0.2586923, 0.5694563, 1.3893443", \
                    "0.0807302, 0.0873422, 0.1045334, 0.1494950, 0.2685110, 0.5792750, 1.3991630", \
                    "0.1007269, 0.1073389, 0.1245301, 0.1694917, 0.2885077, 0.5992717, 1.4191597", \
                    "0.1376672, 0.1442792, 0.1614704, 0.2064320, 0.3254480, 0.6362120, 1.4561000", \
                    "0.2104250, 0.2170370, 0.2342282, 0.2791898, 0.3982058, 0.7089698, 1.5288578", \
                    "0.3609587, 0.3675707, 0.3847619, 0.4297235, 0.5487395, 0.8595035, 1.6793915", \
                    "0.6187965, 0.6254085, 0.6425997, 0.6875613, 0.8065773, 1.1173413, 1.9372293");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0321956, 0.0347036, 0.0412244, 0.0582788, 0.1034228, 0.2212988, 0.5322908", \
                    "0.0379232, 0.0404312, 0.0469520, 0.0640064, 0.1091504, 0.2270264, 0.5380184", \
                    "0.0495879, 0.0520959, 0.0586167, 0.0756711, 0.1208151, 0.2386911, 0.5496831", \
                    "0.0711364, 0.0736444, 0.0801652, 0.0972196, 0.1423636, 0.2602396, 0.5712316", \
                    "0.1135785, 0.1160865, 0.1226073, 0.1396617, 0.1848057, 0.3026817, 0.6136737", \
                    "0.2013898, 0.2038978, 0.2104186, 0.2274730, 0.2726170, 0.3904930, 0.7014850", \
                    "0.3517952, 0.3543032, 0.3608240, 0.3778784, 0.4230224, 0.5408984, 0.8518904");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0469378, 0.0595006, 0.0921639, 0.1775909, 0.4037213, 0.9941729, 2.5519601", \
                    "0.0518472, 0.0644100, 0.0970733, 0.1825003, 0.4086307, 0.9990823, 2.5568695", \
                    "0.0618455, 0.0744083, 0.1070716, 0.1924986, 0.4186290, 1.0090806, 2.5668678", \
                    "0.0803157, 0.0928785, 0.1255417, 0.2109688, 0.4370992, 1.0275508, 2.5853380", \
                    "0.1166946, 0.1292574, 0.1619207, 0.2473477, 0.4734781, 1.0639297, 2.6217169", \
                    "0.1919614, 0.2045242, 0.2371875, 0.3226145, 0.5487449, 1.1391965, 2.6969837", \
                    "0.3208803, 0.3334431, 0.3661064, 0.4515334, 0.6776638, 1.2681154, 2.8259026");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0205256, 0.0247892, 0.0358745, 0.0648670, 0.1416118, 0.3420010, 0.8706874", \
                    "0.0233894, 0.0276530, 0.0387383, 0.0677308, 0.1444756, 0.3448648, 0.8735512", \
                    "0.0292217, 0.0334853, 0.0445707, 0.0735632, 0.1503080, 0.3506972, 0.8793836", \
                    "0.0399960, 0.0442596, 0.0553449, 0.0843374, 0.1610822, 0.3614714, 0.8901578", \
                    "0.0612170, 0.0654806, 0.0765660, 0.1055585, 0.1823033, 0.3826925, 0.9113789", \
                    "0.1051227, 0.1093863, 0.1204716, 0.1494641, 0.2262089, 0.4265981, 0.9552845", \
                    "0.1803254, 0.1845890, 0.1956743, 0.2246668, 0.3014116, 0.5018008, 1.0304872");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0752657, 0.0822837, 0.1005305, 0.1482529, 0.2745769, 0.6044229, 1.4746549", \
                    "0.0856873, 0.0927053, 0.1109521, 0.1586745, 0.2849985, 0.6148445, 1.4850765", \
                    "0.1069118, 0.1139298, 0.1321766, 0.1798990, 0.3062230, 0.6360690, 1.5063010", \
                    "0.1461204, 0.1531384, 0.1713852, 0.2191076, 0.3454316, 0.6752776, 1.5455096", \
                    "0.2233458, 0.2303638, 0.2486106, 0.2963330, 0.4226570, 0.7525030, 1.6227350", \
                    "0.3831228, 0.3901408, 0.4083876, 0.4561100, 0.5824340, 0.9122800, 1.7825120", \
                    "0.6567927, 0.6638107, 0.6820575, 0.7297799, 0.8561039, 1.1859499, 2.0561819");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0341725, 0.0368345, 0.0437557, 0.0618573, 0.1097733, 0.2348873, 0.5649753", \
                    "0.0402518, 0.0429138, 0.0498350, 0.0679366, 0.1158526, 0.2409666, 0.5710546", \
                    "0.0526328, 0.0552948, 0.0622160, 0.0803176, 0.1282336, 0.2533476, 0.5834356", \
                    "0.0755045, 0.0781665, 0.0850877, 0.1031893, 0.1511053, 0.2762193, 0.6063073", \
                    "0.1205526, 0.1232146, 0.1301358, 0.1482374, 0.1961534, 0.3212674, 0.6513554", \
                    "0.2137559, 0.2164179, 0.2233391, 0.2414407, 0.2893567, 0.4144707, 0.7445587", \
                    "0.3733967, 0.3760587, 0.3829799, 0.4010815, 0.4489975, 0.5741115, 0.9041995");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0498200, 0.0631542, 0.0978231, 0.1884956, 0.4285112, 1.0552186, 2.7086594", \
                    "0.0550308, 0.0683650, 0.1030339, 0.1937065, 0.4337221, 1.0604295, 2.7138703", \
                    "0.0656430, 0.0789772, 0.1136462, 0.2043187, 0.4443343, 1.0710417, 2.7244825", \
                    "0.0852473, 0.0985815, 0.1332504, 0.2239230, 0.4639386, 1.0906460, 2.7440868", \
                    "0.1238600, 0.1371942, 0.1718632, 0.2625357, 0.5025513, 1.1292587, 2.7826995", \
                    "0.2037485, 0.2170827, 0.2517516, 0.3424242, 0.5824398, 1.2091472, 2.8625880", \
                    "0.3405835, 0.3539177, 0.3885866, 0.4792592, 0.7192748, 1.3459822, 2.9994230");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0016000, 0.0042000, 0.0110000, 0.0290000, 0.0760000, 0.2000000");
                    values(\
                    "0.0217859, 0.0263113, 0.0380774, 0.0688501, 0.1503073, 0.3630011, 0.9241507", \
                    "0.0248256, 0.0293510, 0.0411170, 0.0718897, 0.1533469, 0.3660407, 0.9271903", \
                    "0.0310160, 0.0355414, 0.0473075, 0.0780802, 0.1595374, 0.3722312, 0.9333808", \
                    "0.0424519, 0.0469773, 0.0587433, 0.0895160, 0.1709732, 0.3836670, 0.9448166", \
                    "0.0649760, 0.0695014, 0.0812674, 0.1120401, 0.1934973, 0.4061911, 0.9673407", \
                    "0.1115776, 0.1161030, 0.1278690, 0.1586417, 0.2400989, 0.4527927, 1.0139423", \
                    "0.1913980, 0.1959234, 0.2076894, 0.2384621, 0.3199193, 0.5326131, 1.0937627");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 17.5000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0053000;
            rise_capacitance : 0.0055600;
            fall_capacitance : 0.0050400;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            max_capacitance : 0.8500000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.1104139, 0.1112278, 0.1141348, 0.1240186, 0.1565770, 0.2670430, 0.6042550", \
                    "0.1155960, 0.1164100, 0.1193170, 0.1292008, 0.1617592, 0.2722252, 0.6094372", \
                    "0.1261498, 0.1269637, 0.1298707, 0.1397545, 0.1723129, 0.2827789, 0.6199909", \
                    "0.1456460, 0.1464600, 0.1493670, 0.1592508, 0.1918092, 0.3022752, 0.6394872", \
                    "0.1840460, 0.1848600, 0.1877670, 0.1976508, 0.2302092, 0.3406752, 0.6778872", \
                    "0.2634943, 0.2643083, 0.2672153, 0.2770991, 0.3096575, 0.4201235, 0.7573355", \
                    "0.3995754, 0.4003894, 0.4032964, 0.4131802, 0.4457386, 0.5562046, 0.8934166");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.1190807, 0.1198308, 0.1225098, 0.1316184, 0.1616232, 0.2634252, 0.5741892", \
                    "0.1237174, 0.1244675, 0.1271465, 0.1362551, 0.1662599, 0.2680619, 0.5788259", \
                    "0.1331602, 0.1339103, 0.1365893, 0.1456979, 0.1757027, 0.2775047, 0.5882687", \
                    "0.1506042, 0.1513544, 0.1540334, 0.1631420, 0.1931468, 0.2949488, 0.6057128", \
                    "0.1849621, 0.1857122, 0.1883912, 0.1974998, 0.2275046, 0.3293066, 0.6400706", \
                    "0.2560475, 0.2567976, 0.2594766, 0.2685852, 0.2985900, 0.4003920, 0.7111560", \
                    "0.3778042, 0.3785543, 0.3812333, 0.3903419, 0.4203467, 0.5221487, 0.8329127");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.0662973, 0.0678438, 0.0733671, 0.0921464, 0.1540073, 0.3638927, 1.0045955", \
                    "0.0688884, 0.0704349, 0.0759582, 0.0947374, 0.1565984, 0.3664838, 1.0071866", \
                    "0.0741653, 0.0757118, 0.0812351, 0.1000143, 0.1618753, 0.3717607, 1.0124635", \
                    "0.0839134, 0.0854599, 0.0909832, 0.1097624, 0.1716234, 0.3815088, 1.0222116", \
                    "0.1031134, 0.1046599, 0.1101832, 0.1289624, 0.1908234, 0.4007088, 1.0414116", \
                    "0.1428375, 0.1443841, 0.1499074, 0.1686866, 0.2305476, 0.4404330, 1.0811358", \
                    "0.2108781, 0.2124246, 0.2179479, 0.2367271, 0.2985881, 0.5084735, 1.1491763");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.0714401, 0.0727153, 0.0772696, 0.0927543, 0.1437624, 0.3168258, 0.8451246", \
                    "0.0737585, 0.0750337, 0.0795880, 0.0950726, 0.1460807, 0.3191441, 0.8474429", \
                    "0.0784799, 0.0797551, 0.0843094, 0.0997940, 0.1508022, 0.3238656, 0.8521644", \
                    "0.0872019, 0.0884771, 0.0930314, 0.1085160, 0.1595242, 0.3325876, 0.8608864", \
                    "0.1043808, 0.1056560, 0.1102103, 0.1256950, 0.1767031, 0.3497665, 0.8780653", \
                    "0.1399235, 0.1411987, 0.1457530, 0.1612376, 0.2122458, 0.3853092, 0.9136080", \
                    "0.2008019, 0.2020771, 0.2066314, 0.2221160, 0.2731242, 0.4461876, 0.9744864");
                }
            }
        }
    }
}
