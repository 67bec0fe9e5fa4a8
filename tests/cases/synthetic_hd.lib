library ("pohit_synthetic_hd") {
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
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 6.0000;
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
            capacitance : 0.0032800;
            rise_capacitance : 0.0034100;
            fall_capacitance : 0.0031500;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0033500;
            rise_capacitance : 0.0035200;
            fall_capacitance : 0.0031800;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            max_capacitance : 0.1550000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0367607, 0.0409551, 0.0530140, 0.0834234, 0.1594469, 0.3534379, 0.8462799", \
                    "0.0441846, 0.0483790, 0.0604379, 0.0908473, 0.1668708, 0.3608618, 0.8537038", \
                    "0.0593039, 0.0634983, 0.0755572, 0.1059666, 0.1819901, 0.3759811, 0.8688231", \
                    "0.0872341, 0.0914285, 0.1034874, 0.1338968, 0.2099203, 0.4039113, 0.8967533", \
                    "0.1422457, 0.1464401, 0.1584990, 0.1889084, 0.2649319, 0.4589229, 0.9517649", \
                    "0.2560630, 0.2602574, 0.2723163, 0.3027257, 0.3787492, 0.5727402, 1.0655822", \
                    "0.4510119, 0.4552063, 0.4672652, 0.4976746, 0.5736981, 0.7676891, 1.2605311");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0413900, 0.0451564, 0.0559848, 0.0832912, 0.1515572, 0.3257532, 0.7683052", \
                    "0.0483019, 0.0520683, 0.0628967, 0.0902031, 0.1584691, 0.3326651, 0.7752171", \
                    "0.0623785, 0.0661449, 0.0769733, 0.1042797, 0.1725457, 0.3467417, 0.7892937", \
                    "0.0883825, 0.0921489, 0.1029773, 0.1302837, 0.1985497, 0.3727457, 0.8152977", \
                    "0.1396002, 0.1433666, 0.1541950, 0.1815014, 0.2497674, 0.4239634, 0.8665154", \
                    "0.2455680, 0.2493344, 0.2601628, 0.2874692, 0.3557352, 0.5299312, 0.9724832", \
                    "0.4270722, 0.4308386, 0.4416670, 0.4689734, 0.5372394, 0.7114354, 1.1539874");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0255665, 0.0335358, 0.0564477, 0.1142256, 0.2586702, 0.6272531, 1.5636529", \
                    "0.0292784, 0.0372478, 0.0601597, 0.1179375, 0.2623822, 0.6309651, 1.5673649", \
                    "0.0368380, 0.0448074, 0.0677193, 0.1254972, 0.2699418, 0.6385247, 1.5749245", \
                    "0.0508032, 0.0587725, 0.0816844, 0.1394623, 0.2839070, 0.6524899, 1.5888897", \
                    "0.0783090, 0.0862783, 0.1091902, 0.1669681, 0.3114128, 0.6799957, 1.6163955", \
                    "0.1352176, 0.1431870, 0.1660989, 0.2238767, 0.3683214, 0.7369043, 1.6733041", \
                    "0.2326921, 0.2406615, 0.2635734, 0.3213512, 0.4657959, 0.8343788, 1.7707786");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0274018, 0.0338047, 0.0522129, 0.0986338, 0.2146860, 0.5108192, 1.2631576", \
                    "0.0308577, 0.0372606, 0.0556689, 0.1020898, 0.2181420, 0.5142752, 1.2666136", \
                    "0.0378960, 0.0442989, 0.0627072, 0.1091281, 0.2251803, 0.5213135, 1.2736519", \
                    "0.0508980, 0.0573009, 0.0757092, 0.1221301, 0.2381823, 0.5343155, 1.2866539", \
                    "0.0765069, 0.0829098, 0.1013180, 0.1477389, 0.2637911, 0.5599243, 1.3122627", \
                    "0.1294908, 0.1358936, 0.1543019, 0.2007228, 0.3167750, 0.6129082, 1.3652466", \
                    "0.2202429, 0.2266458, 0.2450540, 0.2914749, 0.4075271, 0.7036603, 1.4559987");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0391656, 0.0436344, 0.0564822, 0.0888810, 0.1698780, 0.3765600, 0.9016440", \
                    "0.0470751, 0.0515439, 0.0643917, 0.0967905, 0.1777875, 0.3844695, 0.9095535", \
                    "0.0631835, 0.0676523, 0.0805001, 0.1128989, 0.1938959, 0.4005779, 0.9256619", \
                    "0.0929410, 0.0974098, 0.1102576, 0.1426564, 0.2236534, 0.4303354, 0.9554194", \
                    "0.1515515, 0.1560203, 0.1688681, 0.2012669, 0.2822639, 0.4889459, 1.0140299", \
                    "0.2728147, 0.2772835, 0.2901313, 0.3225301, 0.4035271, 0.6102091, 1.1352931", \
                    "0.4805174, 0.4849862, 0.4978340, 0.5302328, 0.6112298, 0.8179118, 1.3429958");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0440978, 0.0481106, 0.0596474, 0.0887402, 0.1614722, 0.3470642, 0.8185682", \
                    "0.0514619, 0.0554747, 0.0670115, 0.0961043, 0.1688363, 0.3544283, 0.8259323", \
                    "0.0664593, 0.0704721, 0.0820089, 0.1111017, 0.1838337, 0.3694257, 0.8409297", \
                    "0.0941646, 0.0981774, 0.1097142, 0.1388070, 0.2115390, 0.3971310, 0.8686350", \
                    "0.1487330, 0.1527458, 0.1642826, 0.1933754, 0.2661074, 0.4516994, 0.9232034", \
                    "0.2616332, 0.2656460, 0.2771828, 0.3062756, 0.3790076, 0.5645996, 1.0361036", \
                    "0.4550116, 0.4590244, 0.4705612, 0.4996540, 0.5723860, 0.7579780, 1.2294820");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0272390, 0.0357298, 0.0601406, 0.1216983, 0.2755926, 0.6682884, 1.6659480", \
                    "0.0311938, 0.0396845, 0.0640954, 0.1256531, 0.2795474, 0.6722432, 1.6699028", \
                    "0.0392480, 0.0477387, 0.0721496, 0.1337073, 0.2876016, 0.6802974, 1.6779570", \
                    "0.0541267, 0.0626175, 0.0870283, 0.1485860, 0.3024803, 0.6951761, 1.6928357", \
                    "0.0834320, 0.0919227, 0.1163335, 0.1778913, 0.3317856, 0.7244814, 1.7221410", \
                    "0.1440636, 0.1525543, 0.1769652, 0.2385229, 0.3924172, 0.7851130, 1.7827726", \
                    "0.2479149, 0.2564057, 0.2808165, 0.3423742, 0.4962685, 0.8889643, 1.8866239");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0291944, 0.0360162, 0.0556287, 0.1050865, 0.2287309, 0.5442373, 1.3457941", \
                    "0.0328765, 0.0396982, 0.0593108, 0.1087685, 0.2324129, 0.5479193, 1.3494761", \
                    "0.0403752, 0.0471970, 0.0668095, 0.1162673, 0.2399117, 0.5554181, 1.3569749", \
                    "0.0542278, 0.0610496, 0.0806621, 0.1301199, 0.2537643, 0.5692707, 1.3708275", \
                    "0.0815120, 0.0883338, 0.1079463, 0.1574041, 0.2810485, 0.5965549, 1.3981117", \
                    "0.1379621, 0.1447839, 0.1643964, 0.2138542, 0.3374986, 0.6530050, 1.4545618", \
                    "0.2346513, 0.2414731, 0.2610856, 0.3105434, 0.4341878, 0.7496942, 1.5512510");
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
