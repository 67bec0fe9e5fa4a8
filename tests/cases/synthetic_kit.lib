library ("pohit_synthetic_kit") {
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
            capacitance : 0.0030097;
            rise_capacitance : 0.0031262;
            fall_capacitance : 0.0028932;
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
                    "0.0284128, 0.0323935, 0.0434512, 0.0699897, 0.1407589, 0.3132589, 0.7776820", \
                    "0.0355442, 0.0395250, 0.0505827, 0.0771211, 0.1478904, 0.3203904, 0.7848134", \
                    "0.0500679, 0.0540487, 0.0651064, 0.0916449, 0.1624141, 0.3349141, 0.7993372", \
                    "0.0768980, 0.0808788, 0.0919365, 0.1184749, 0.1892441, 0.3617441, 0.8261672", \
                    "0.1297426, 0.1337234, 0.1447811, 0.1713195, 0.2420888, 0.4145888, 0.8790118", \
                    "0.2390765, 0.2430572, 0.2541149, 0.2806534, 0.3514226, 0.5239226, 0.9883457", \
                    "0.4263462, 0.4303270, 0.4413847, 0.4679231, 0.5386924, 0.7111924, 1.1756154");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0220851, 0.0247678, 0.0322197, 0.0501043, 0.0977967, 0.2140467, 0.5270274", \
                    "0.0271461, 0.0298288, 0.0372808, 0.0551654, 0.1028577, 0.2191077, 0.5320885", \
                    "0.0374533, 0.0401360, 0.0475879, 0.0654725, 0.1131648, 0.2294148, 0.5423956", \
                    "0.0564940, 0.0591767, 0.0666286, 0.0845132, 0.1322055, 0.2484555, 0.5614363", \
                    "0.0939966, 0.0966793, 0.1041312, 0.1220159, 0.1697082, 0.2859582, 0.5989389", \
                    "0.1715884, 0.1742711, 0.1817230, 0.1996076, 0.2472999, 0.3635499, 0.6765307", \
                    "0.3044895, 0.3071722, 0.3146241, 0.3325087, 0.3802010, 0.4964510, 0.8094318");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0199410, 0.0275045, 0.0485141, 0.0989372, 0.2333987, 0.5611487, 1.4435525", \
                    "0.0235067, 0.0310702, 0.0520798, 0.1025029, 0.2369644, 0.5647144, 1.4471183", \
                    "0.0307686, 0.0383320, 0.0593417, 0.1097647, 0.2442263, 0.5719763, 1.4543801", \
                    "0.0441836, 0.0517471, 0.0727567, 0.1231798, 0.2576413, 0.5853913, 1.4677952", \
                    "0.0706059, 0.0781694, 0.0991790, 0.1496021, 0.2840636, 0.6118136, 1.4942175", \
                    "0.1252729, 0.1328363, 0.1538459, 0.2042690, 0.3387305, 0.6664805, 1.5488844", \
                    "0.2189077, 0.2264712, 0.2474808, 0.2979039, 0.4323654, 0.7601154, 1.6425193");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0015000, 0.0040000, 0.0100000, 0.0260000, 0.0650000, 0.1700000");
                    values(\
                    "0.0148233, 0.0193839, 0.0320522, 0.0624560, 0.1435329, 0.3411579, 0.8732253", \
                    "0.0173538, 0.0219144, 0.0345827, 0.0649865, 0.1460635, 0.3436885, 0.8757558", \
                    "0.0225074, 0.0270680, 0.0397363, 0.0701401, 0.1512170, 0.3488420, 0.8809093", \
                    "0.0320278, 0.0365883, 0.0492566, 0.0796605, 0.1607374, 0.3583624, 0.8904297", \
                    "0.0507791, 0.0553397, 0.0680079, 0.0984118, 0.1794887, 0.3771137, 0.9091810", \
                    "0.0895750, 0.0941355, 0.1068038, 0.1372077, 0.2182846, 0.4159096, 0.9479769", \
                    "0.1560255, 0.1605861, 0.1732544, 0.2036582, 0.2847351, 0.4823601, 1.0144274");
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
            capacitance : 0.0031845;
            rise_capacitance : 0.0033107;
            fall_capacitance : 0.0030583;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0032524;
            rise_capacitance : 0.0034175;
            fall_capacitance : 0.0030874;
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
                    "0.0353468, 0.0393799, 0.0509750, 0.0802148, 0.1533143, 0.3398441, 0.8137307", \
                    "0.0424852, 0.0465182, 0.0581133, 0.0873531, 0.1604527, 0.3469825, 0.8208690", \
                    "0.0570229, 0.0610560, 0.0726511, 0.1018909, 0.1749904, 0.3615202, 0.8354068", \
                    "0.0838790, 0.0879120, 0.0995071, 0.1287469, 0.2018465, 0.3883763, 0.8622628", \
                    "0.1367747, 0.1408078, 0.1524029, 0.1816427, 0.2547422, 0.4412720, 0.9151586", \
                    "0.2462144, 0.2502475, 0.2618426, 0.2910824, 0.3641819, 0.5507117, 1.0245982", \
                    "0.4336653, 0.4376984, 0.4492935, 0.4785333, 0.5516328, 0.7381626, 1.2120492");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0397981, 0.0434197, 0.0538316, 0.0800877, 0.1457281, 0.3132243, 0.7387550", \
                    "0.0464442, 0.0500657, 0.0604776, 0.0867338, 0.1523742, 0.3198703, 0.7454011", \
                    "0.0599793, 0.0636009, 0.0740128, 0.1002689, 0.1659093, 0.3334055, 0.7589363", \
                    "0.0849832, 0.0886048, 0.0990167, 0.1252728, 0.1909132, 0.3584094, 0.7839401", \
                    "0.1342310, 0.1378525, 0.1482645, 0.1745206, 0.2401610, 0.4076571, 0.8331879", \
                    "0.2361231, 0.2397446, 0.2501566, 0.2764127, 0.3420531, 0.5095492, 0.9350800", \
                    "0.4106464, 0.4142679, 0.4246799, 0.4509360, 0.5165764, 0.6840725, 1.1096033");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0245831, 0.0322460, 0.0542767, 0.1098323, 0.2487214, 0.6031280, 1.5035124", \
                    "0.0281523, 0.0358152, 0.0578458, 0.1134015, 0.2522906, 0.6066972, 1.5070816", \
                    "0.0354212, 0.0430840, 0.0651147, 0.1206704, 0.2595594, 0.6139661, 1.5143505", \
                    "0.0488492, 0.0565121, 0.0785427, 0.1340984, 0.2729875, 0.6273941, 1.5277785", \
                    "0.0752971, 0.0829599, 0.1049906, 0.1605463, 0.2994353, 0.6538420, 1.5542264", \
                    "0.1300169, 0.1376798, 0.1597105, 0.2152661, 0.3541552, 0.7085618, 1.6089462", \
                    "0.2237424, 0.2314052, 0.2534359, 0.3089916, 0.4478806, 0.8022873, 1.7026717");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0263479, 0.0325045, 0.0502047, 0.0948402, 0.2064289, 0.4911723, 1.2145746", \
                    "0.0296709, 0.0358275, 0.0535278, 0.0981632, 0.2097519, 0.4944953, 1.2178977", \
                    "0.0364385, 0.0425951, 0.0602954, 0.1049308, 0.2165195, 0.5012629, 1.2246652", \
                    "0.0489404, 0.0550970, 0.0727973, 0.1174328, 0.2290214, 0.5137649, 1.2371672", \
                    "0.0735643, 0.0797209, 0.0974212, 0.1420566, 0.2536453, 0.5383888, 1.2617911", \
                    "0.1245104, 0.1306670, 0.1483672, 0.1930027, 0.3045914, 0.5893348, 1.3127371", \
                    "0.2117720, 0.2179286, 0.2356289, 0.2802644, 0.3918530, 0.6765965, 1.3999988");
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
                    "0.0376592, 0.0419561, 0.0543098, 0.0854625, 0.1633442, 0.3620769, 0.8669654", \
                    "0.0452646, 0.0495615, 0.0619151, 0.0930678, 0.1709496, 0.3696823, 0.8745707", \
                    "0.0607534, 0.0650503, 0.0774040, 0.1085567, 0.1864384, 0.3851711, 0.8900596", \
                    "0.0893664, 0.0936633, 0.1060169, 0.1371696, 0.2150514, 0.4137841, 0.9186725", \
                    "0.1457226, 0.1500195, 0.1623732, 0.1935259, 0.2714076, 0.4701403, 0.9750288", \
                    "0.2623219, 0.2666188, 0.2789724, 0.3101251, 0.3880069, 0.5867396, 1.0916280", \
                    "0.4620360, 0.4663329, 0.4786865, 0.5098392, 0.5877210, 0.7864537, 1.2913421");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0424017, 0.0462602, 0.0573533, 0.0853271, 0.1552617, 0.3337156, 0.7870848", \
                    "0.0494826, 0.0533410, 0.0644341, 0.0924079, 0.1623426, 0.3407964, 0.7941656", \
                    "0.0639032, 0.0677617, 0.0788548, 0.1068286, 0.1767632, 0.3552171, 0.8085863", \
                    "0.0905429, 0.0944013, 0.1054944, 0.1334682, 0.2034029, 0.3818567, 0.8352259", \
                    "0.1430125, 0.1468709, 0.1579640, 0.1859378, 0.2558725, 0.4343263, 0.8876955", \
                    "0.2515704, 0.2554289, 0.2665219, 0.2944958, 0.3644304, 0.5428842, 0.9962535", \
                    "0.4375111, 0.4413696, 0.4524626, 0.4804365, 0.5503711, 0.7288250, 1.1821942");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0261914, 0.0343555, 0.0578275, 0.1170176, 0.2649929, 0.6425850, 1.6018731", \
                    "0.0299941, 0.0381582, 0.0616301, 0.1208203, 0.2687956, 0.6463877, 1.6056757", \
                    "0.0377385, 0.0459026, 0.0693746, 0.1285647, 0.2765400, 0.6541321, 1.6134202", \
                    "0.0520450, 0.0602091, 0.0836810, 0.1428712, 0.2908465, 0.6684386, 1.6277266", \
                    "0.0802231, 0.0883872, 0.1118592, 0.1710493, 0.3190246, 0.6966167, 1.6559048", \
                    "0.1385227, 0.1466869, 0.1701588, 0.2293489, 0.3773242, 0.7549163, 1.7142044", \
                    "0.2383798, 0.2465439, 0.2700158, 0.3292060, 0.4771813, 0.8547734, 1.8140614");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0014000, 0.0037000, 0.0095000, 0.0240000, 0.0610000, 0.1550000");
                    values(\
                    "0.0280716, 0.0346309, 0.0534892, 0.1010447, 0.2199336, 0.5233051, 1.2940328", \
                    "0.0316120, 0.0381714, 0.0570296, 0.1045851, 0.2234740, 0.5268455, 1.2975732", \
                    "0.0388223, 0.0453817, 0.0642399, 0.1117955, 0.2306843, 0.5340558, 1.3047835", \
                    "0.0521421, 0.0587015, 0.0775597, 0.1251153, 0.2440041, 0.5473757, 1.3181034", \
                    "0.0783769, 0.0849363, 0.1037945, 0.1513501, 0.2702389, 0.5736105, 1.3443382", \
                    "0.1326559, 0.1392153, 0.1580735, 0.2056290, 0.3245179, 0.6278894, 1.3986171", \
                    "0.2256262, 0.2321856, 0.2510439, 0.2985994, 0.4174882, 0.7208598, 1.4915875");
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
            capacitance : 0.0051456;
            rise_capacitance : 0.0053981;
            fall_capacitance : 0.0048932;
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
                    "0.1061672, 0.1069498, 0.1097450, 0.1192487, 0.1505548, 0.2567721, 0.5810145", \
                    "0.1111500, 0.1119326, 0.1147278, 0.1242315, 0.1555376, 0.2617550, 0.5859973", \
                    "0.1212979, 0.1220805, 0.1248757, 0.1343794, 0.1656855, 0.2719028, 0.5961451", \
                    "0.1400443, 0.1408269, 0.1436221, 0.1531258, 0.1844319, 0.2906492, 0.6148915", \
                    "0.1769673, 0.1777500, 0.1805452, 0.1900488, 0.2213550, 0.3275723, 0.6518146", \
                    "0.2533599, 0.2541426, 0.2569378, 0.2664414, 0.2977476, 0.4039649, 0.7282072", \
                    "0.3842071, 0.3849898, 0.3877850, 0.3972886, 0.4285948, 0.5348121, 0.8590544");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.1145007, 0.1152220, 0.1177979, 0.1265562, 0.1554070, 0.2532935, 0.5521050", \
                    "0.1189590, 0.1196803, 0.1222562, 0.1310145, 0.1598653, 0.2577518, 0.5565633", \
                    "0.1280387, 0.1287599, 0.1313359, 0.1400942, 0.1689449, 0.2668315, 0.5656430", \
                    "0.1448118, 0.1455330, 0.1481090, 0.1568673, 0.1857180, 0.2836046, 0.5824161", \
                    "0.1778482, 0.1785695, 0.1811454, 0.1899037, 0.2187545, 0.3166410, 0.6154525", \
                    "0.2461995, 0.2469207, 0.2494967, 0.2582550, 0.2871057, 0.3849923, 0.6838038", \
                    "0.3632733, 0.3639945, 0.3665705, 0.3753288, 0.4041795, 0.5020661, 0.8008776");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.0637474, 0.0652345, 0.0705453, 0.0886023, 0.1480840, 0.3498968, 0.9659572", \
                    "0.0662388, 0.0677259, 0.0730367, 0.0910937, 0.1505754, 0.3523882, 0.9684486", \
                    "0.0713128, 0.0727998, 0.0781107, 0.0961676, 0.1556493, 0.3574622, 0.9735226", \
                    "0.0806860, 0.0821730, 0.0874839, 0.1055408, 0.1650225, 0.3668354, 0.9828958", \
                    "0.0991475, 0.1006345, 0.1059454, 0.1240023, 0.1834840, 0.3852969, 1.0013573", \
                    "0.1373438, 0.1388308, 0.1441417, 0.1621986, 0.2216803, 0.4234932, 1.0395536", \
                    "0.2027674, 0.2042544, 0.2095653, 0.2276222, 0.2871039, 0.4889168, 1.1049772");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0120000, 0.0300000, 0.0700000, 0.1500000, 0.3200000, 0.7000000, 1.4000000");
                    index_2("0.0006000, 0.0020000, 0.0070000, 0.0240000, 0.0800000, 0.2700000, 0.8500000");
                    values(\
                    "0.0686924, 0.0699186, 0.0742977, 0.0891868, 0.1382331, 0.3046402, 0.8126198", \
                    "0.0709216, 0.0721477, 0.0765269, 0.0914159, 0.1404622, 0.3068694, 0.8148490", \
                    "0.0754614, 0.0766876, 0.0810667, 0.0959558, 0.1450021, 0.3114092, 0.8193888", \
                    "0.0838480, 0.0850741, 0.0894533, 0.1043423, 0.1533886, 0.3197958, 0.8277754", \
                    "0.1003662, 0.1015923, 0.1059715, 0.1208605, 0.1699068, 0.3363140, 0.8442936", \
                    "0.1345418, 0.1357680, 0.1401471, 0.1550362, 0.2040825, 0.3704896, 0.8784692", \
                    "0.1930787, 0.1943049, 0.1986840, 0.2135731, 0.2626194, 0.4290265, 0.9370061");
                }
            }
        }
    }
}
