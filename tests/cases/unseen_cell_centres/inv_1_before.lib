/* The inv_1 group of the sample library the main job wrote at commit 761bee0 (2026-12-19), before
   the grid refinement probed the cells its splits made; kept as the case c-unseen-cell-centres
   judges it (tests/test_unseen_cell_centres.py). Header and this one cell only. */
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
    /* SET figures of Pohit, as user attributes: on an output pin, set_least_qcrit_at_0_fc and
       set_least_qcrit_at_1_fc, the least Qcrit of that output state in fC, at the state's
       least-Qcrit input vector (the specification, section 3.4); on a cell, set_ser_per_s, the gate
       SER in 1/s with latch-window masking only (the specification, section 4.2). F, K and Qs are
       borrowed from "Pulse-width generation probability for gate SER", section 4.1. */
    define (set_least_qcrit_at_0_fc, pin, float);
    define (set_least_qcrit_at_1_fc, pin, float);
    define (set_ser_per_s, cell, float);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_8_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_9_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_10_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_11_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("del_1_11_9") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9");
    }
    lu_table_template ("del_1_11_10") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
    }
cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        set_ser_per_s : 3.332556e-20;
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
            capacitance : 0.0021792528;
            direction : "input";
            fall_capacitance : 0.0020898056;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0022687000;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            set_least_qcrit_at_0_fc : 86.0000;
            set_least_qcrit_at_1_fc : 40.5000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_11_10") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1812840000");
                    values ("0.0249013400, 0.0316461300, 0.0488842700, 0.0712680700, 0.0934159300, 0.1522077000, 0.2108392000, 0.3672101000, 0.5235031000, 1.3580130000", \
                        "0.0302203700, 0.0368347700, 0.0540822300, 0.0766186000, 0.0988941100, 0.1578908000, 0.2166248000, 0.3731154000, 0.5294628000, 1.3640530000", \
                        "0.0439632600, 0.0503703300, 0.0673057200, 0.0897638100, 0.1120765000, 0.1712480000, 0.2301202000, 0.3868193000, 0.5432618000, 1.3779840000", \
                        "0.0570743300, 0.0655976800, 0.0832766300, 0.1055495000, 0.1277843000, 0.1869335000, 0.2458553000, 0.4026822000, 0.5592067000, 1.3940910000", \
                        "0.0682057400, 0.0784509800, 0.0993304700, 0.1216316000, 0.1437718000, 0.2028226000, 0.2617332000, 0.4186120000, 0.5751894000, 1.4102020000", \
                        "0.0896986700, 0.1033520000, 0.1309166000, 0.1584718000, 0.1811209000, 0.2398945000, 0.2986950000, 0.4555336000, 0.6121554000, 1.4473610000", \
                        "0.1078647000, 0.1243909000, 0.1577174000, 0.1908087000, 0.2175820000, 0.2773127000, 0.3359707000, 0.4926676000, 0.6492668000, 1.4845550000", \
                        "0.1433550000, 0.1651983000, 0.2095632000, 0.2535598000, 0.2889006000, 0.3627448000, 0.4225179000, 0.5787774000, 0.7352056000, 1.5704210000", \
                        "0.1741544000, 0.2001397000, 0.2534835000, 0.3066646000, 0.3493567000, 0.4380897000, 0.5078350000, 0.6653374000, 0.8215302000, 1.6564470000", \
                        "0.2368337000, 0.2699562000, 0.3393177000, 0.4096295000, 0.4664129000, 0.5843153000, 0.6762960000, 0.8649061000, 1.0214030000, 1.8552410000", \
                        "0.2935884000, 0.3320647000, 0.4136178000, 0.4974634000, 0.5657336000, 0.7081158000, 0.8191619000, 1.0455010000, 1.2214670000, 2.0545700000");
                }
                rise_transition ("del_1_11_10") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1812840000");
                    values ("0.0202008700, 0.0289629300, 0.0523581300, 0.0835937600, 0.1148276000, 0.1982247000, 0.2816214000, 0.5043153000, 0.7270083000, 1.9163310000", \
                        "0.0201970000, 0.0289622500, 0.0523615200, 0.0835956800, 0.1148285000, 0.1982271000, 0.2816229000, 0.5043159000, 0.7270091000, 1.9163330000", \
                        "0.0235800400, 0.0306972300, 0.0523649300, 0.0835958000, 0.1148287000, 0.1982266000, 0.2816217000, 0.5043160000, 0.7270091000, 1.9163340000", \
                        "0.0311595500, 0.0368021900, 0.0553687500, 0.0840215500, 0.1148287000, 0.1982257000, 0.2816231000, 0.5043152000, 0.7270083000, 1.9163340000", \
                        "0.0374656100, 0.0444838500, 0.0607408100, 0.0869132800, 0.1157312000, 0.1982271000, 0.2816231000, 0.5043161000, 0.7270094000, 1.9163320000", \
                        "0.0504804500, 0.0591928500, 0.0775663700, 0.0991072800, 0.1241291000, 0.1996646000, 0.2816230000, 0.5043161000, 0.7270091000, 1.9163330000", \
                        "0.0618015600, 0.0721980500, 0.0934661300, 0.1156128000, 0.1374994000, 0.2065002000, 0.2835898000, 0.5043161000, 0.7270081000, 1.9163340000", \
                        "0.0836556100, 0.0977168100, 0.1255500000, 0.1533697000, 0.1765764000, 0.2345700000, 0.3019555000, 0.5063052000, 0.7270080000, 1.9163340000", \
                        "0.1019065000, 0.1191652000, 0.1531646000, 0.1863373000, 0.2133016000, 0.2722074000, 0.3316639000, 0.5196072000, 0.7291755000, 1.9163340000", \
                        "0.1371528000, 0.1601216000, 0.2063814000, 0.2511239000, 0.2864948000, 0.3604952000, 0.4206777000, 0.5790784000, 0.7645646000, 1.9163330000", \
                        "0.1676930000, 0.1947942000, 0.2508107000, 0.3057781000, 0.3490360000, 0.4376523000, 0.5076208000, 0.6614387000, 0.8268141000, 1.9169900000");
                }
                cell_fall ("del_1_11_10") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1812840000");
                    values ("0.0137104300, 0.0165962800, 0.0239901300, 0.0336649900, 0.0432789100, 0.0688697700, 0.0944259800, 0.1626320000, 0.2308214000, 0.5949601000", \
                        "0.0182690800, 0.0212731700, 0.0287466600, 0.0384857800, 0.0481349300, 0.0737696000, 0.0993432700, 0.1675643000, 0.2357621000, 0.5999137000", \
                        "0.0248297600, 0.0296958400, 0.0396228300, 0.0497837700, 0.0594519400, 0.0851300700, 0.1107290000, 0.1789828000, 0.2471907000, 0.6113370000", \
                        "0.0292472400, 0.0356704800, 0.0487768000, 0.0619394500, 0.0726660300, 0.0983195200, 0.1239139000, 0.1921708000, 0.2603833000, 0.6245434000", \
                        "0.0321004400, 0.0398276900, 0.0555830100, 0.0713811400, 0.0842102500, 0.1116085000, 0.1371652000, 0.2053932000, 0.2735985000, 0.6377557000", \
                        "0.0355511400, 0.0457837200, 0.0666109700, 0.0874540700, 0.1043253000, 0.1397912000, 0.1679394000, 0.2360040000, 0.3041484000, 0.6682352000", \
                        "0.0365250400, 0.0488571200, 0.0739397100, 0.0990079800, 0.1192727000, 0.1617536000, 0.1953368000, 0.2667912000, 0.3348208000, 0.6987569000", \
                        "0.0338843800, 0.0502054200, 0.0834251600, 0.1165961000, 0.1433708000, 0.1993289000, 0.2433721000, 0.3342946000, 0.4059667000, 0.7692800000", \
                        "0.0274470500, 0.0470560800, 0.0870288300, 0.1269763000, 0.1592060000, 0.2264826000, 0.2793233000, 0.3880362000, 0.4730220000, 0.8400385000", \
                        "0.0053059660, 0.0310307600, 0.0836857700, 0.1364856000, 0.1791339000, 0.2681128000, 0.3378578000, 0.4808044000, 0.5919824000, 1.0040080000", \
                        "-0.0223914100, 0.0082495760, 0.0712399200, 0.1346151000, 0.1859005000, 0.2930006000, 0.3769330000, 0.5486684000, 0.6818928000, 1.1661730000");
                }
                fall_transition ("del_1_11_10") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.0878034500, 0.1224740000, 0.2023925000, 0.2823110000, 0.4665270000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0013351700, 0.0035653300, 0.0065429750, 0.0095206200, 0.0174719100, 0.0254232000, 0.0466557500, 0.0678883000, 0.1812840000");
                    values ("0.0080802530, 0.0116003300, 0.0210186500, 0.0335940900, 0.0461675800, 0.0797536500, 0.1133400000, 0.2030277000, 0.2927155000, 0.7717108000", \
                        "0.0094479640, 0.0123314900, 0.0210415000, 0.0335978600, 0.0461726500, 0.0797562700, 0.1133438000, 0.2030298000, 0.2927185000, 0.7717118000", \
                        "0.0153972300, 0.0185717400, 0.0254495900, 0.0356632700, 0.0469794200, 0.0797568400, 0.1133437000, 0.2030296000, 0.2927205000, 0.7717176000", \
                        "0.0210780800, 0.0250561400, 0.0334314400, 0.0423617200, 0.0519278600, 0.0812551200, 0.1134218000, 0.2030293000, 0.2927178000, 0.7717186000", \
                        "0.0260984700, 0.0307926600, 0.0405373700, 0.0507071100, 0.0593643900, 0.0856572600, 0.1155384000, 0.2030287000, 0.2927205000, 0.7717159000", \
                        "0.0362444000, 0.0423609900, 0.0548349200, 0.0675878600, 0.0782033400, 0.1018259000, 0.1271753000, 0.2059518000, 0.2927341000, 0.7717187000", \
                        "0.0451768300, 0.0525188900, 0.0673524700, 0.0823433600, 0.0947069800, 0.1215192000, 0.1443082000, 0.2153837000, 0.2964071000, 0.7717135000", \
                        "0.0632783000, 0.0729792900, 0.0924294300, 0.1118305000, 0.1276438000, 0.1614413000, 0.1888906000, 0.2509582000, 0.3206468000, 0.7717186000", \
                        "0.0793797600, 0.0910386000, 0.1143986000, 0.1375740000, 0.1563492000, 0.1961424000, 0.2281670000, 0.2965605000, 0.3577282000, 0.7758568000", \
                        "0.1124437000, 0.1278291000, 0.1586745000, 0.1891687000, 0.2137306000, 0.2652659000, 0.3062460000, 0.3924799000, 0.4619277000, 0.8222864000", \
                        "0.1423081000, 0.1607354000, 0.1978237000, 0.2344939000, 0.2639568000, 0.3255079000, 0.3741433000, 0.4756165000, 0.5565636000, 0.8994806000");
                }
            }
        }
    }
}
