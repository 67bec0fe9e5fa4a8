/* NLDM timing measured by Pohit with ngspice (the specification, section 5): kit sky130A, library sky130_fd_sc_hd, corner tt_025C_1v80.
   Tables on the index grid of the kit's own tables; values from Pohit's runs. */
library ("pohit_sky130_fd_sc_hd__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0000000000, "pf");
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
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
            capacitance : 0.0021796167;
            direction : "input";
            fall_capacitance : 0.0020902222;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022690111;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0249047500, 0.0316507800, 0.0488916800, 0.0934233600, 0.2108451000, 0.5235089000, 1.3580190000", \
                        "0.0302210200, 0.0368372900, 0.0540877800, 0.0989006400, 0.2166357000, 0.5294782000, 1.3640670000", \
                        "0.0439646100, 0.0503691600, 0.0673079900, 0.1120795000, 0.2301245000, 0.5432735000, 1.3780190000", \
                        "0.0682084600, 0.0784532000, 0.0993310800, 0.1437731000, 0.2617363000, 0.5751944000, 1.4102210000", \
                        "0.1078719000, 0.1243956000, 0.1577158000, 0.2175839000, 0.3359734000, 0.6492703000, 1.4845640000", \
                        "0.1741565000, 0.2001411000, 0.2534882000, 0.3493574000, 0.5078345000, 0.8215308000, 1.6564520000", \
                        "0.2935874000, 0.3320684000, 0.4136224000, 0.5657359000, 0.8191620000, 1.2214680000, 2.0545680000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0201923000, 0.0289572100, 0.0523564700, 0.1148255000, 0.2816208000, 0.7270065000, 1.9163330000", \
                        "0.0201922200, 0.0289572200, 0.0523564800, 0.1148255000, 0.2816208000, 0.7270083000, 1.9163310000", \
                        "0.0235665700, 0.0306848700, 0.0523592600, 0.1148255000, 0.2816207000, 0.7270082000, 1.9163320000", \
                        "0.0374482500, 0.0444678900, 0.0607334900, 0.1157249000, 0.2816208000, 0.7270082000, 1.9163330000", \
                        "0.0617807400, 0.0721840500, 0.0934601400, 0.1374958000, 0.2835854000, 0.7270082000, 1.9163320000", \
                        "0.1018926000, 0.1191503000, 0.1531483000, 0.2132863000, 0.3316598000, 0.7291733000, 1.9163320000", \
                        "0.1676662000, 0.1947733000, 0.2507887000, 0.3490193000, 0.5075987000, 0.8268058000, 1.9169860000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0137104700, 0.0165969300, 0.0239964800, 0.0432857400, 0.0944320400, 0.2308259000, 0.5949647000", \
                        "0.0182703900, 0.0212733300, 0.0287486800, 0.0481404900, 0.0993526000, 0.2357748000, 0.5999247000", \
                        "0.0248354000, 0.0296998500, 0.0396272100, 0.0594534400, 0.1107334000, 0.2471997000, 0.6113643000", \
                        "0.0321080800, 0.0398343300, 0.0555873500, 0.0842119900, 0.1371665000, 0.2736023000, 0.6377698000", \
                        "0.0365337900, 0.0488629600, 0.0739446000, 0.1192760000, 0.1953389000, 0.3348224000, 0.6987626000", \
                        "0.0274611800, 0.0470665400, 0.0870363000, 0.1592115000, 0.2793240000, 0.4730240000, 0.8400415000", \
                        "-0.0223846300, 0.0082593910, 0.0712474700, 0.1859032000, 0.3769351000, 0.6818942000, 1.1661730000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0095206200, 0.0254232000, 0.0678883000, 0.1812840000");
                    values ("0.0080786690, 0.0115989700, 0.0210141700, 0.0461661100, 0.1133389000, 0.2927150000, 0.7717103000", \
                        "0.0094442770, 0.0123279800, 0.0210355400, 0.0461662400, 0.1133388000, 0.2927157000, 0.7717109000", \
                        "0.0153959400, 0.0185631200, 0.0254374800, 0.0469684200, 0.1133389000, 0.2927157000, 0.7717123000", \
                        "0.0260875700, 0.0307821400, 0.0405293400, 0.0593544900, 0.1155327000, 0.2927155000, 0.7717117000", \
                        "0.0451667300, 0.0525109500, 0.0673456400, 0.0947015400, 0.1443008000, 0.2963994000, 0.7717114000", \
                        "0.0793609600, 0.0910269100, 0.1143873000, 0.1563396000, 0.2281595000, 0.3577215000, 0.7758507000", \
                        "0.1422870000, 0.1607079000, 0.1978030000, 0.2639483000, 0.3741289000, 0.5565528000, 0.8994730000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536000000;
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
            capacitance : 0.0021306833;
            direction : "input";
            fall_capacitance : 0.0021208333;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0021405333;
        }
        pin ("B") {
            capacitance : 0.0022029139;
            direction : "input";
            fall_capacitance : 0.0021174611;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022883667;
        }
        pin ("Y") {
            direction : "output";
            function : "!A | !B";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0287915300, 0.0354653200, 0.0521726500, 0.0945636500, 0.2046722000, 0.4936918000, 1.2542900000", \
                        "0.0337958600, 0.0404360300, 0.0573198600, 0.1001132000, 0.2105581000, 0.4997586000, 1.2604350000", \
                        "0.0471389900, 0.0535130800, 0.0701731000, 0.1131541000, 0.2240557000, 0.5135925000, 1.2744310000", \
                        "0.0730949900, 0.0824398500, 0.1019024000, 0.1444217000, 0.2555013000, 0.5454934000, 1.3066440000", \
                        "0.1153042000, 0.1303177000, 0.1612035000, 0.2177693000, 0.3293061000, 0.6194099000, 1.3809570000", \
                        "0.1850982000, 0.2089002000, 0.2584575000, 0.3489755000, 0.4999197000, 0.7912696000, 1.5527090000", \
                        "0.3078879000, 0.3436764000, 0.4201114000, 0.5640910000, 0.8057172000, 1.1891950000, 1.9504930000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0239324500, 0.0324988400, 0.0550538700, 0.1144358000, 0.2707839000, 0.6824563000, 1.7664290000", \
                        "0.0239323800, 0.0324989500, 0.0550538900, 0.1144358000, 0.2707839000, 0.6824579000, 1.7664270000", \
                        "0.0262617400, 0.0335579600, 0.0550538600, 0.1144358000, 0.2707839000, 0.6824578000, 1.7664290000", \
                        "0.0403949000, 0.0465702200, 0.0625218700, 0.1151994000, 0.2707840000, 0.6824577000, 1.7664290000", \
                        "0.0664694400, 0.0757776200, 0.0953766800, 0.1368706000, 0.2731070000, 0.6824578000, 1.7664280000", \
                        "0.1103107000, 0.1256368000, 0.1566211000, 0.2129122000, 0.3231670000, 0.6860164000, 1.7664290000", \
                        "0.1821606000, 0.2066448000, 0.2578290000, 0.3494510000, 0.4994020000, 0.7917256000, 1.7693760000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0223738000, 0.0270114700, 0.0388463800, 0.0693883000, 0.1492679000, 0.3592985000, 0.9121968000", \
                        "0.0262948700, 0.0310139600, 0.0430187700, 0.0737548200, 0.1537587000, 0.3638476000, 0.9167688000", \
                        "0.0351355300, 0.0407987800, 0.0531076000, 0.0840222500, 0.1642189000, 0.3744179000, 0.9273852000", \
                        "0.0462177200, 0.0549283500, 0.0733219300, 0.1082967000, 0.1885482000, 0.3988700000, 0.9519110000", \
                        "0.0562178900, 0.0697698600, 0.0982745800, 0.1518678000, 0.2455106000, 0.4555528000, 1.0085590000", \
                        "0.0553588400, 0.0763535700, 0.1206652000, 0.2038757000, 0.3472163000, 0.5876976000, 1.1397030000", \
                        "0.0187856600, 0.0506839000, 0.1185157000, 0.2472342000, 0.4695992000, 0.8349465000, 1.4447800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0172307500, 0.0230851500, 0.0384849100, 0.0789968000, 0.1856301000, 0.4663822000, 1.2056200000", \
                        "0.0172293100, 0.0230718700, 0.0384841600, 0.0789967400, 0.1856301000, 0.4663830000, 1.2056190000", \
                        "0.0224738000, 0.0267845000, 0.0398339100, 0.0789952600, 0.1856301000, 0.4663829000, 1.2056200000", \
                        "0.0343729500, 0.0403708100, 0.0537554700, 0.0852230300, 0.1856281000, 0.4663830000, 1.2056200000", \
                        "0.0565312200, 0.0651368800, 0.0833946300, 0.1197462000, 0.2017795000, 0.4663829000, 1.2056200000", \
                        "0.0952153600, 0.1085408000, 0.1361830000, 0.1880301000, 0.2830283000, 0.5000768000, 1.2056200000", \
                        "0.1636119000, 0.1841176000, 0.2269841000, 0.3065815000, 0.4438230000, 0.6858562000, 1.2678390000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0377867200, 0.0441280100, 0.0604410100, 0.1026000000, 0.2126598000, 0.5017083000, 1.2623430000", \
                        "0.0430962600, 0.0495088400, 0.0659657300, 0.1083160000, 0.2185269000, 0.5076557000, 1.2683230000", \
                        "0.0564413600, 0.0628280500, 0.0793147700, 0.1218295000, 0.2322653000, 0.5215534000, 1.2822950000", \
                        "0.0868545500, 0.0944015200, 0.1113084000, 0.1536742000, 0.2642215000, 0.5537193000, 1.3146040000", \
                        "0.1384045000, 0.1503391000, 0.1766109000, 0.2282689000, 0.3386601000, 0.6281432000, 1.3891770000", \
                        "0.2229792000, 0.2420310000, 0.2841405000, 0.3663884000, 0.5107090000, 0.8006627000, 1.5614130000", \
                        "0.3666931000, 0.3959599000, 0.4617908000, 0.5930065000, 0.8235822000, 1.1996950000, 1.9598630000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0316487000, 0.0402587000, 0.0628943600, 0.1224175000, 0.2789727000, 0.6908869000, 1.7751070000", \
                        "0.0316486500, 0.0402587300, 0.0628943600, 0.1224175000, 0.2789727000, 0.6908902000, 1.7751080000", \
                        "0.0322067700, 0.0403635000, 0.0628943200, 0.1224175000, 0.2789727000, 0.6908901000, 1.7751100000", \
                        "0.0432378000, 0.0494660600, 0.0677737900, 0.1227271000, 0.2789727000, 0.6908902000, 1.7751100000", \
                        "0.0700293600, 0.0788662500, 0.0980559900, 0.1413878000, 0.2807169000, 0.6908902000, 1.7751100000", \
                        "0.1163301000, 0.1305030000, 0.1600765000, 0.2155671000, 0.3277885000, 0.6939886000, 1.7751100000", \
                        "0.1908442000, 0.2144029000, 0.2637044000, 0.3531427000, 0.5021380000, 0.7968951000, 1.7778020000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0263146700, 0.0308730600, 0.0426049200, 0.0730692800, 0.1529091000, 0.3629225000, 0.9158140000", \
                        "0.0303496700, 0.0349904200, 0.0468657400, 0.0774761500, 0.1574083000, 0.3674660000, 0.9203748000", \
                        "0.0384116200, 0.0435743600, 0.0557330600, 0.0865663200, 0.1666794000, 0.3768332000, 0.9297836000", \
                        "0.0505902400, 0.0576425100, 0.0732729900, 0.1069562000, 0.1874990000, 0.3979099000, 0.9509803000", \
                        "0.0638129700, 0.0749796600, 0.0987783300, 0.1447796000, 0.2348101000, 0.4461089000, 0.9995901000", \
                        "0.0676589900, 0.0859990100, 0.1245668000, 0.1966388000, 0.3219489000, 0.5558392000, 1.1110390000", \
                        "0.0360500200, 0.0658921200, 0.1285146000, 0.2447276000, 0.4410903000, 0.7641291000, 1.3650510000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values ("0.0172364900, 0.0230868600, 0.0384793600, 0.0789922600, 0.1856271000, 0.4663822000, 1.2056200000", \
                        "0.0172665700, 0.0230963400, 0.0384799500, 0.0789923000, 0.1856271000, 0.4663800000, 1.2056190000", \
                        "0.0197115000, 0.0248312900, 0.0391666600, 0.0789944900, 0.1856270000, 0.4663800000, 1.2056160000", \
                        "0.0286499900, 0.0339376100, 0.0472000600, 0.0825206000, 0.1856503000, 0.4663800000, 1.2056160000", \
                        "0.0475994800, 0.0542596900, 0.0695646300, 0.1045093000, 0.1953238000, 0.4664217000, 1.2056160000", \
                        "0.0837502000, 0.0931765200, 0.1141113000, 0.1571579000, 0.2486142000, 0.4872661000, 1.2056160000", \
                        "0.1520374000, 0.1655236000, 0.1959730000, 0.2570350000, 0.3720430000, 0.6093043000, 1.2451100000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        area : 13.7632000000;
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
            capacitance : 0.0038004750;
            direction : "input";
            fall_capacitance : 0.0036381389;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0039628111;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017468100, 0.0061027000, 0.0213205000, 0.0744858000, 0.2602250000, 0.9091280000");
                    values ("0.0824605500, 0.0846739500, 0.0914128900, 0.1100366000, 0.1626880000, 0.3348113000, 0.9321002000", \
                        "0.0871092000, 0.0893217000, 0.0960590500, 0.1146827000, 0.1673395000, 0.3394704000, 0.9367556000", \
                        "0.0980781700, 0.1002905000, 0.1070240000, 0.1256144000, 0.1782300000, 0.3503984000, 0.9477100000", \
                        "0.1240670000, 0.1262558000, 0.1329311000, 0.1514249000, 0.2039341000, 0.3762297000, 0.9736725000", \
                        "0.1709739000, 0.1735763000, 0.1812212000, 0.2009921000, 0.2542241000, 0.4264118000, 1.0240080000", \
                        "0.2302130000, 0.2336791000, 0.2437543000, 0.2679606000, 0.3243145000, 0.4966822000, 1.0939920000", \
                        "0.2896126000, 0.2941918000, 0.3077379000, 0.3402921000, 0.4064641000, 0.5797483000, 1.1764950000");
                }
                rise_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017468100, 0.0061027000, 0.0213205000, 0.0744858000, 0.2602250000, 0.9091280000");
                    values ("0.0209367100, 0.0225796500, 0.0280844200, 0.0465025800, 0.1127062000, 0.3545894000, 1.2052950000", \
                        "0.0209366700, 0.0225798000, 0.0280844700, 0.0465038500, 0.1127059000, 0.3545894000, 1.2052950000", \
                        "0.0209368200, 0.0225799800, 0.0280866400, 0.0465171300, 0.1127144000, 0.3545888000, 1.2052950000", \
                        "0.0211295200, 0.0227705700, 0.0282707500, 0.0466690900, 0.1127644000, 0.3545910000, 1.2052960000", \
                        "0.0274931300, 0.0289753200, 0.0338779400, 0.0506369500, 0.1141775000, 0.3546370000, 1.2053070000", \
                        "0.0397664900, 0.0415330100, 0.0468502400, 0.0621728100, 0.1200009000, 0.3558774000, 1.2053130000", \
                        "0.0590222100, 0.0613851100, 0.0683991400, 0.0858009900, 0.1361474000, 0.3592754000, 1.2064500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017468100, 0.0061027000, 0.0213205000, 0.0744858000, 0.2602250000, 0.9091280000");
                    values ("0.1048819000, 0.1071117000, 0.1137811000, 0.1311185000, 0.1737975000, 0.2964599000, 0.7131111000", \
                        "0.1105482000, 0.1127761000, 0.1194434000, 0.1367824000, 0.1794669000, 0.3021359000, 0.7187858000", \
                        "0.1239887000, 0.1262144000, 0.1328740000, 0.1501878000, 0.1928679000, 0.3155493000, 0.7322082000", \
                        "0.1558550000, 0.1580764000, 0.1647169000, 0.1819632000, 0.2245977000, 0.3473525000, 0.7640578000", \
                        "0.2284298000, 0.2307695000, 0.2376754000, 0.2551510000, 0.2979236000, 0.4208430000, 0.8376703000", \
                        "0.3543826000, 0.3574116000, 0.3663665000, 0.3882538000, 0.4357940000, 0.5607350000, 0.9771562000", \
                        "0.5559883000, 0.5599152000, 0.5716838000, 0.6008360000, 0.6603732000, 0.7916847000, 1.2082210000");
                }
                fall_transition ("del_1_7_7") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0017468100, 0.0061027000, 0.0213205000, 0.0744858000, 0.2602250000, 0.9091280000");
                    values ("0.0222053700, 0.0235788900, 0.0278254700, 0.0405367900, 0.0819217000, 0.2329297000, 0.7801874000", \
                        "0.0222053700, 0.0235788500, 0.0278256700, 0.0405373500, 0.0819240700, 0.2329304000, 0.7801876000", \
                        "0.0222053900, 0.0235789900, 0.0278274700, 0.0405482500, 0.0819322700, 0.2329333000, 0.7801893000", \
                        "0.0222124200, 0.0235895700, 0.0278534000, 0.0406155200, 0.0819829200, 0.2329408000, 0.7801912000", \
                        "0.0248054800, 0.0261019800, 0.0300874000, 0.0421191000, 0.0825952700, 0.2330250000, 0.7802008000", \
                        "0.0366758900, 0.0382589600, 0.0429317500, 0.0549693500, 0.0915693300, 0.2357849000, 0.7802484000", \
                        "0.0566742200, 0.0586320600, 0.0645965900, 0.0794452600, 0.1143503000, 0.2455622000, 0.7823400000");
                }
            }
        }
    }
}
