/* Written by ixbank charz ix_lat_x1. Do not edit. */
library (ixbank_ss_1p08V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ixbank_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ixbank_ss_1p08V_125C;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x1ds1) {
    variable_1 : input_net_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (ix_lat_x1) {
    area : 32.6592;
    cell_leakage_power : 1329.4792213981202;
    leakage_power () {
      value : 1016.8640413200001;
      when : "!D&!WE&!RE&!IQ";
    }
    leakage_power () {
      value : 1244.5367364;
      when : "!D&!WE&!RE&IQ";
    }
    leakage_power () {
      value : 1722.7594883088;
      when : "!D&!WE&RE&!IQ";
    }
    leakage_power () {
      value : 1599.2366433408001;
      when : "!D&!WE&RE&IQ";
    }
    leakage_power () {
      value : 1105.1666860032;
      when : "!D&WE&!RE&!IQ";
    }
    leakage_power () {
      value : 1811.0620455228;
      when : "!D&WE&RE&!IQ";
    }
    leakage_power () {
      value : 1309.2252469200002;
      when : "D&!WE&!RE&!IQ";
    }
    leakage_power () {
      value : 754.2994357087201;
      when : "D&!WE&!RE&IQ";
    }
    leakage_power () {
      value : 2015.1206641008005;
      when : "D&!WE&RE&!IQ";
    }
    leakage_power () {
      value : 1108.9993387615202;
      when : "D&!WE&RE&IQ";
    }
    leakage_power () {
      value : 955.8902092031999;
      when : "D&WE&!RE&IQ";
    }
    leakage_power () {
      value : 1310.5901211876003;
      when : "D&WE&RE&IQ";
    }
    pin (D) {
      direction : input;
      capacitance : 0.008860378854177814;
      rise_capacitance : 0.008683415468776214;
      fall_capacitance : 0.008860378854177814;
      max_transition : 2.5074;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.027328124999999998, 0.02209218749999999, 0.01592235717773435, 0.018987042284011792", \
            "0.18603671875, 0.17556484375, 0.19846550292968754, 0.2190731835683188", \
            "0.31593554687500003, 0.29062851562500003, 0.3450697143554687, 0.41706756405830375", \
            "0.45357812500000005, 0.4134359375, 0.4657909423828127, 0.5619120772997545" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0484453125, 0.1706171875, 0.23990460205078115, 0.3056062406698861", \
            "0.2067697265625, 0.4066080078125, 0.48256935958862296, 0.5592874291568992", \
            "0.32527929687499996, 0.5748589843750002, 0.8250808944702153, 0.9724738950282338", \
            "0.44158447265625, 0.6789469726562501, 1.0021748046875005, 1.3025101367632554" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.026328125, -0.02109218749999999, -0.01492235717773435, -0.01798704228401179", \
            "-0.18503671875, -0.17456484375, -0.19746550292968756, -0.2180731835683188", \
            "-0.314935546875, -0.289628515625, -0.3440697143554687, -0.41606756405830375", \
            "-0.45257812500000005, -0.4124359375, -0.4647909423828127, -0.5609120772997545" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0474453125, -0.1696171875, -0.23890460205078115, -0.3046062406698862", \
            "-0.20626972656249998, -0.4056080078125, -0.48156935958862296, -0.5582874291568992", \
            "-0.32427929687499996, -0.5738589843750002, -0.8240808944702153, -0.9714738950282339", \
            "-0.44058447265625, -0.6779469726562501, -1.0011748046875006, -1.3015101367632556" \
          );
        }
      }
      internal_power () {
        when : "!WE";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0013680724483932196, -0.0013734203451389575, -0.001373911356366186, -0.0013740283300774836, -0.001373912693327097, -0.0013740008238965398, -0.0013733814839215301" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0013683268450706428, 0.0013736404555996634, 0.0013737457596664998, 0.001373872872085648, 0.0013741021281742946, 0.0013741937038952616, 0.0013747528860785056" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.004970948370378411;
      rise_capacitance : 0.004970948370378411;
      fall_capacitance : 0.004797465836992148;
      max_transition : 2.5074;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.06445703125, 0.2901256591796875, 0.4300152870655061, 0.5650821567427059" \
          );
        }
      }
      internal_power () {
        when : "(D&IQ)|(!D&!IQ)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0009174708656037675, -0.0011026270720913788, -0.001102502078921793, -0.0010105307279384, -0.0007195806807413466, 0.0000049729827036565786, 0.0016531649779308777" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.005884029485812106, 0.005767014914005869, 0.0057917936860658464, 0.005894971411850539, 0.006185606766331624, 0.0068945959133138385, 0.008510834311523288" \
          );
        }
      }
    }
    pin (RE) {
      direction : input;
      capacitance : 0.004247884621140499;
      rise_capacitance : 0.004247884621140499;
      fall_capacitance : 0.003942101356254951;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      capacitance : 0.001637466452731182;
      rise_capacitance : 0.001637466452731182;
      fall_capacitance : 0.0016374624318945341;
      function : "IQ";
      three_state : "!RE";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17086606239587532, 0.4194696714482027, 0.5904620511555784, 0.8730728318633546, 1.3461104874179082, 2.134408696938896, 3.448148798475407", \
            "0.1999357685566124, 0.4485629705913002, 0.6195828602850258, 0.9022034824418584, 1.3752472540932217, 2.163544230761961, 3.4772824242514466", \
            "0.23540897497790533, 0.4840647640766736, 0.655149341757107, 0.9377900291956824, 1.4108488323621238, 2.1991645593389526, 3.512911693155692", \
            "0.30159829929823767, 0.5505473896356311, 0.7216980333695864, 1.0044144102076065, 1.477528240060932, 2.265864246727115, 3.579632096899084", \
            "0.39853567599657075, 0.6491078145257985, 0.8203641024645806, 1.1031510132005917, 1.5763258828586983, 2.364701842411306, 3.678496561405324", \
            "0.5303791674863325, 0.785326801110389, 0.9568978666707831, 1.2399487845549912, 1.7131833012485715, 2.5015990987453236, 3.8154253463455032", \
            "0.7013361086730937, 0.9696182788165341, 1.141165912308354, 1.42435144538622, 1.8980369218532602, 2.686659534704352, 4.000492022137438" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.052601499897487004, 0.3899906634326003, 0.6249924008400171, 1.0134554690053068, 1.663841026467576, 2.747738303968005, 4.554028895390023", \
            "0.05260674154906288, 0.38999733001507203, 0.6249847673340638, 1.0134497149236539, 1.6638452182313033, 2.747737561013671, 4.554025081782152", \
            "0.05267154373147158, 0.39017746104084655, 0.6249797899463155, 1.013461611786289, 1.6638300104238994, 2.7477382665991326, 4.554026491930996", \
            "0.0535899327672217, 0.39009233098834367, 0.624940808288522, 1.0134455677616203, 1.6638430915254734, 2.7477276269146405, 4.554032116112505", \
            "0.05714656642415402, 0.3905215344019415, 0.6251594229308477, 1.013472376576339, 1.663864727287985, 2.7477281413544468, 4.554018981245577", \
            "0.06598948359505728, 0.39154022760964785, 0.62589426685991, 1.014097374737026, 1.6640516861653525, 2.747735255770287, 4.5540296082123035", \
            "0.08499905547270771, 0.39462154282095124, 0.6270324795467546, 1.0149691003353922, 1.6649783238216018, 2.748390796046772, 4.554161560255052" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.15480052017158077, 0.3376912263654302, 0.46200524188943315, 0.6672018508907528, 1.010520892151732, 1.5824565670908812, 2.535452577252994", \
            "0.18645077694328066, 0.36937446273629393, 0.4936961017915322, 0.6989035868758424, 1.04223090931885, 1.614177071172958, 2.567182657945571", \
            "0.22232497483109595, 0.4053201195089311, 0.5296484348064289, 0.7349021101128768, 1.0782350221973447, 1.6501942772831328, 2.6032098614461465", \
            "0.28836569579392923, 0.47224132230877036, 0.5966141254559876, 0.8019025013701525, 1.1452980625812759, 1.7173156970039893, 2.6703712559912924", \
            "0.38308314984584046, 0.5710529173540752, 0.6956088524885425, 0.9009687783077394, 1.2444734764232679, 1.816545277114698, 2.76967573741348", \
            "0.5098522969212889, 0.7046090871752294, 0.8296774736232446, 1.035881143212502, 1.379640346434251, 1.9518714020529069, 2.9051458759287696", \
            "0.6695624415506741, 0.8813959255739415, 1.0068407863975104, 1.2128692365999862, 1.5572546694629605, 2.130633329345203, 3.084136646620955" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04027288355509428, 0.27316899675078893, 0.4370512251398769, 0.7082714157614395, 1.162617010495172, 1.9197061283682142, 3.1814417526011933", \
            "0.04027551854371326, 0.2731583774324373, 0.4370312405552022, 0.708267005420682, 1.1626095571424322, 1.9197049739024252, 3.1814239619869116", \
            "0.04037188191948154, 0.2731086028649318, 0.4370121734152702, 0.7083441444477082, 1.162611561201605, 1.9197048395690433, 3.1814243198608825", \
            "0.04222992714404216, 0.2732395534439628, 0.43701653091854914, 0.7082890220565153, 1.1625965781728582, 1.9197069919457663, 3.1814388895035277", \
            "0.04691083082265301, 0.2746790864607291, 0.43774448257888304, 0.7083982406074468, 1.1626156799975569, 1.9196946218252418, 3.1814297877511972", \
            "0.05637704077595188, 0.27726117324081173, 0.439506901930619, 0.7099752978105552, 1.1635812220892479, 1.9197864639839635, 3.1814272469064986", \
            "0.0759031423767745, 0.28404717385134304, 0.44243758190441207, 0.7113055863227277, 1.1652927346280417, 1.9216414038132104, 3.182428216318148" \
          );
        }
      }
      timing () {
        related_pin : "WE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2046860777815646, 0.4532866625632377, 0.6243480603937067, 0.9069714411130608, 1.3800141590908495, 2.168292096530794, 3.482016065148502", \
            "0.2420299987653949, 0.4906283319595106, 0.6616743478225859, 0.9443047115668728, 1.4173519672893835, 2.205637483449583, 3.519355628038394", \
            "0.2757812135346578, 0.5243388460907408, 0.6953933735337469, 0.9780305716879943, 1.4510817783535728, 2.239368083154363, 3.553085485037377", \
            "0.3242661059739225, 0.5727552196975956, 0.7438066832442904, 1.026453693079803, 1.499516371074761, 2.2877995777794937, 3.601524043994175", \
            "0.3906616622529084, 0.6391138140793928, 0.8101790155072001, 1.0928227725901725, 1.5658962065978659, 2.354189160062806, 3.6679160389187615", \
            "0.47937330684989005, 0.7278702839389504, 0.8989466808419505, 1.1816205436486054, 1.6546893780663348, 2.4430022848493027, 3.756735620458405", \
            "0.5957070362073164, 0.8442555712079745, 1.0153704960250138, 1.298038707635791, 1.7711450829086284, 2.5594784390235463, 3.8732278652665286" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05242535949978941, 0.39017975215749123, 0.6250082422887139, 1.0134827165635785, 1.6638706528568978, 2.747718911234402, 4.5540316315199165", \
            "0.05245608529570763, 0.38998564052703066, 0.6249337423059464, 1.0134505276206844, 1.663844694729081, 2.7477377882820093, 4.554025539732533", \
            "0.052499311068016315, 0.3901702106299942, 0.6249817526842277, 1.013448905790345, 1.663846864848261, 2.747736961717886, 4.554024350627457", \
            "0.052509428096453925, 0.3901744696517205, 0.6250160039264736, 1.0134499102118233, 1.6638698915470789, 2.747721455182187, 4.554020438000053", \
            "0.052561333735630364, 0.39017531833820635, 0.6250224932147627, 1.0134320618142356, 1.6638716746839024, 2.747721605143931, 4.554032677723577", \
            "0.05257082213382436, 0.39002615592161577, 0.6250264181988358, 1.0135103650623347, 1.6638418253704699, 2.747738268454801, 4.554026174012019", \
            "0.052618026158853526, 0.39017973529383204, 0.6250189850643797, 1.0135202227537303, 1.6639139447912907, 2.7477752071312556, 4.554039881675286" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1707600934903462, 0.35332246963938213, 0.4775945889669293, 0.6828337207684464, 1.0262558918748423, 1.5983450385956746, 2.551498365916831", \
            "0.20526171748832933, 0.38783187571275307, 0.5121007142379411, 0.7173498604990773, 1.0607668609886838, 1.6328579458045753, 2.586028972982339", \
            "0.2372198175215863, 0.41978307352396454, 0.5440347569791206, 0.7493002097903281, 1.092724151345142, 1.6648226976339773, 2.618002005223405", \
            "0.2884965882555384, 0.4711119680512116, 0.5953771791410717, 0.8006538983120657, 1.1440917035950837, 1.7161998615415206, 2.669418615772726", \
            "0.36353155057524655, 0.5463673442639615, 0.6706807187104472, 0.875957066413832, 1.2194152672356762, 1.7915700875433571, 2.7448370285589534", \
            "0.4662160812248638, 0.650055639106887, 0.7743295296465716, 0.9795657238887031, 1.323006072724844, 1.8952279409838308, 2.848569406005453", \
            "0.5981018888212024, 0.7838209050669194, 0.908180593624006, 1.1134335162335607, 1.4568759112558232, 2.0290642535453483, 2.9825294081565894" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03976983793125713, 0.27314977642445915, 0.43707847009027506, 0.7082535721558112, 1.1625809008102537, 1.9196792610093663, 3.18143274483497", \
            "0.039834180851566585, 0.2729276048707747, 0.4370835234919833, 0.7083277539049128, 1.162597683853437, 1.919702151842376, 3.1814345386219376", \
            "0.0398515493301389, 0.2730945723903735, 0.4370622427966556, 0.708338452373244, 1.1626148093902964, 1.9196751386620683, 3.181438741977172", \
            "0.03995902011308025, 0.27313345558909946, 0.4370570296993417, 0.708341581836697, 1.162611675452021, 1.9197047758020107, 3.1814398847869674", \
            "0.04046565457590796, 0.27308057129231905, 0.4370271871155688, 0.7082554924587622, 1.1626151671373202, 1.9197029140203237, 3.1814416848116114", \
            "0.041631100993229184, 0.2731301591055102, 0.4369773604240517, 0.7081842530074174, 1.1624913732824254, 1.9196753556450061, 3.181441554901374", \
            "0.043820749470230715, 0.27382033780132375, 0.43727989329291095, 0.7082420823976013, 1.1623958052958694, 1.9195111197445907, 3.1813372577725194" \
          );
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.06341205783415078, 0.31042650487004336, 0.4813914485837989, 0.7639839527513429, 1.2370151446540343, 2.0253240451501258, 3.3390721482079173", \
            "0.09744810934128544, 0.34439877900406884, 0.5153618221000629, 0.7979379225358636, 1.2709849788743386, 2.0592812494296537, 3.37303553901408", \
            "0.12323938429978161, 0.36985579659662365, 0.5408122653240587, 0.8233895370582736, 1.2964233484600132, 2.084715385883682, 3.3984680499112616", \
            "0.1604839918541141, 0.4069943233833678, 0.5779138363998657, 0.8604830176673136, 1.333494661772685, 2.121773528965819, 3.435506555968091", \
            "0.21036442791138193, 0.45951554748474177, 0.6298102782805892, 0.9123458575098007, 1.3853171305371812, 2.1735690105433956, 3.487297814644802", \
            "0.2736948166359262, 0.5316200956587903, 0.7023487421114243, 0.9842636840581999, 1.4567341762603288, 2.2449268297798977, 3.5586020274585723", \
            "0.35111141540503044, 0.6325129646928093, 0.8036732299101708, 1.086210315446033, 1.5589223792643445, 2.345852802708934, 3.659408578180615" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05466248067804199, 0.3900820572810687, 0.6250115099849648, 1.0134883430097004, 1.6638457820511365, 2.7477370850815173, 4.554030108017922", \
            "0.054280964260647664, 0.3901056722961482, 0.6250037609717358, 1.0134367246244271, 1.6638507709991062, 2.7477181990273496, 4.554032662632474", \
            "0.054031000165342104, 0.3900603248501697, 0.6250237239453833, 1.013488389854813, 1.663865986489196, 2.7477188145693106, 4.554024979258572", \
            "0.05782407137364078, 0.3887895884389922, 0.6250257136566407, 1.013480324231549, 1.6638630653583086, 2.7477244080377683, 4.5540223291961235", \
            "0.06773548210927038, 0.38643989553724534, 0.6221639504864811, 1.012249838104974, 1.6638706723884753, 2.7477378602392775, 4.554030551342055", \
            "0.08660075288726143, 0.38568869458667626, 0.6201116799120747, 1.0095036069010725, 1.661113142925561, 2.7474435689067067, 4.554024574644237", \
            "0.11719540034677328, 0.39086682399540496, 0.6225864389060117, 1.0094148947082224, 1.6594355310051305, 2.7439545454555736, 4.552109467612988" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031752053026629715, 0.2081807061242581, 0.3344830046822145, 0.5417005197534763, 0.8861241164336785, 1.458809760983911, 2.412591010476628", \
            "0.061559905119974515, 0.2400699966880267, 0.36633802866624354, 0.573535362373544, 0.9179429688871897, 1.4906206218567453, 2.444391056157223", \
            "0.08015946128936191, 0.2718434598153785, 0.3980289508206895, 0.6051351572077586, 0.9494969959390679, 1.5221410798643151, 2.4758941098400404", \
            "0.10298518650749099, 0.33626056103419644, 0.4621915353989388, 0.6691040111844523, 1.0133361880243754, 1.5859193199532133, 2.5396316594404045", \
            "0.12265364624493183, 0.46089943542266404, 0.5917474699302527, 0.7980492855805255, 1.141919465631966, 1.7142686521267128, 2.6678433563422486", \
            "0.11698079920989692, 0.6390520938330493, 0.8258404430318915, 1.057621786791888, 1.4001190981559537, 1.9715905002675427, 2.924628134425252", \
            "0.026804832623713668, 0.8562144911041523, 1.1415309999402004, 1.48509047668342, 1.912193069324688, 2.488900460800218, 3.439854967869231" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026169063890527453, 0.27287914902717575, 0.43707895302591554, 0.7083336554304176, 1.1626070507901443, 1.9197069936870161, 3.181426995544075", \
            "0.03770671804807682, 0.2730453875110424, 0.4370678021315503, 0.7083059050965876, 1.1626109394080228, 1.9196986414173813, 3.1814354628970305", \
            "0.05311929274804894, 0.27289100785657816, 0.4369984431750795, 0.7082922809128224, 1.1625975601944867, 1.9196916626203806, 3.181439622332101", \
            "0.08095039313693615, 0.2855592498704951, 0.43755488504584, 0.7083292619238966, 1.162612426564552, 1.9196896964516552, 3.181434301889368", \
            "0.130322045353515, 0.34835004798618985, 0.4698442440552442, 0.7133307262907089, 1.1626138362667457, 1.919703792673911, 3.18144175091977", \
            "0.21859727266202403, 0.5136827375887234, 0.6083103719581082, 0.7959819704229877, 1.1861742389469379, 1.9196838596875117, 3.18143181783802", \
            "0.3816472137858861, 0.7940365983963867, 0.9241275102286985, 1.0976378569600884, 1.3904851866676868, 2.004129819667017, 3.1853443363708043" \
          );
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.01155478721927341, 0.0013773014391658634, -0.004623230620356349, -0.015763696473691302, -0.03692697802446665, -0.07771622412095067, -0.15712519132719735" \
          );
        }
        rise_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.015046057364796427, 0.04949857325387946, 0.0870485276615543, 0.16277041023132396, 0.314890039690338, 0.6191121491033935, 1.2280339070085935" \
          );
        }
        cell_fall (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.04515345247703733, 0.0687931409020256, 0.08852312004927032, 0.11504766018476552, 0.14767824514352057, 0.18674365243685281, 0.22891008681730013" \
          );
        }
        fall_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.014119727350588356, 0.029738338559241847, 0.04378250455475842, 0.06560601587810849, 0.09932651010249137, 0.15297161203875068, 0.23973211559516094" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.002665640205702613, 0.002766187308343273, 0.0027753320544936055, 0.002778421452009993, 0.0027730896395003445, 0.002754446569361515, 0.0027127789682999653", \
            "0.0023799548961820735, 0.00248172684460284, 0.0024922381133261153, 0.0024959858298759918, 0.0024908276789598395, 0.002472135080316657, 0.002430314886981724", \
            "0.0023110203927034076, 0.002417213620032855, 0.0024303539061411037, 0.002435987269795652, 0.0024319758416121978, 0.002414002161539186, 0.002372422451175527", \
            "0.0023454389999322273, 0.0024612940683810575, 0.0024785779559903555, 0.0024881968423544534, 0.0024865320808605054, 0.002469871428039, 0.0024294014289605948", \
            "0.002605614263159415, 0.002726693664255116, 0.002749333183348056, 0.002762909242065559, 0.0027651631468705437, 0.002751076308499919, 0.002711759153097695", \
            "0.0033528134479564498, 0.003448355378443666, 0.0034693264700870713, 0.0034885582368695102, 0.00349690815987599, 0.003485630633998836, 0.0034484988218498372", \
            "0.005041998646299188, 0.005097556345063108, 0.005123187756763224, 0.005143797446065269, 0.005154759716636831, 0.005149017181716043, 0.005114459426803816" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010297473597895027, 0.01036923041580595, 0.01038476913759364, 0.010399786886418292, 0.010415442034811769, 0.010431590128914522, 0.010447900807895927", \
            "0.010012359475451411, 0.010085204793891942, 0.010100952213735958, 0.010116733027619361, 0.010133245063777694, 0.010149920192258246, 0.010166560352369746", \
            "0.009959701499190747, 0.01003773417424028, 0.010054852606333839, 0.010072344401371478, 0.010090368471642786, 0.010108235305095007, 0.010126058895937899", \
            "0.009997351515658306, 0.010085453020730394, 0.010105886099951287, 0.010126921166433208, 0.010147991598216777, 0.010169329703746772, 0.01018879981911861", \
            "0.010250638143900995, 0.010331079453313914, 0.010356400134856832, 0.010381906432439914, 0.010408866954393343, 0.010434513031884139, 0.010458323532689977", \
            "0.010936911192546118, 0.011005955114811342, 0.011032294574483249, 0.011061788148055503, 0.011094875416400212, 0.011129121352195303, 0.01116304489312581", \
            "0.012562587613890664, 0.01260281401538956, 0.012621267919851758, 0.012648280308391484, 0.012683301056326072, 0.012727267622181586, 0.01277519715450697" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.002142370406291183, 0.0022453336975284646, 0.0022569564010631827, 0.0022617360609713476, 0.002256855284617884, 0.002238026726257977, 0.0021958694817558262", \
            "0.001966684662306414, 0.0020708206118477614, 0.0020826357509099, 0.0020874060064544416, 0.0020826030967303964, 0.0020636352448300897, 0.0020213639782548105", \
            "0.001972880245636266, 0.0020801455744656814, 0.00209188550728547, 0.0020966870201030367, 0.0020920562487485206, 0.002073137349086647, 0.0020308101306581714", \
            "0.002051432944839235, 0.0021648759275453124, 0.0021765754272992837, 0.0021814788402099022, 0.002177092718386233, 0.0021584316841847923, 0.0021161065650889374", \
            "0.002306527640608168, 0.0024198796399603015, 0.002432530472179871, 0.002437962554930276, 0.0024339506648672978, 0.0024155897544539573, 0.00237348779825628", \
            "0.003015534926260616, 0.003102705955698035, 0.0031125305309319565, 0.003119043951669129, 0.003115922439621586, 0.0030979495116236454, 0.003056501752046629", \
            "0.004667162664617757, 0.004735570135364587, 0.004749577121165431, 0.004756724234125188, 0.004753991743974442, 0.004737275758467728, 0.004697022658499749" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009105672407385081, 0.009181682313996057, 0.00919471968635344, 0.009207242489130822, 0.00922178669114764, 0.009237303866527507, 0.009253310390703217", \
            "0.008627077071800408, 0.00870358531640384, 0.008716220684106527, 0.008730157043497331, 0.008744547991465908, 0.008761727116582078, 0.008778314375671939", \
            "0.008462831791714528, 0.008541610578747236, 0.008556375321001411, 0.008570210913060879, 0.008585106565806631, 0.008601405878158452, 0.00861967808891248", \
            "0.008464998752728171, 0.008554742398201106, 0.00856894329020669, 0.008583590721660974, 0.00859928862048688, 0.00861800506212167, 0.008638392945090901", \
            "0.008886723247644989, 0.008973011514460245, 0.008988976607003962, 0.009004622350878556, 0.009021945206531714, 0.009043706945101305, 0.009068112805446952", \
            "0.010172134230288885, 0.010243018810253036, 0.010259676525610828, 0.01027670963379639, 0.01029548421264196, 0.010320826200625742, 0.010349649854944283", \
            "0.013121714973410671, 0.013192705620360724, 0.013204647489571847, 0.01322206580521575, 0.013241785686334722, 0.013270742242190435, 0.013311082981333332" \
          );
        }
      }
      internal_power () {
        related_pin : "RE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0020798749963515904, 0.0021292633041202266, 0.0021376155645390087, 0.0021415063581756277, 0.002137523725493844, 0.0021213496645909255, 0.0020830895192744388", \
            "0.00193783941508114, 0.0019968444334884402, 0.002005178657745091, 0.0020091882554319276, 0.0020058205591266653, 0.001989430090789877, 0.0019510379758571044", \
            "0.0019513568014467362, 0.0020152345348959755, 0.0020237345037293812, 0.0020274444903058413, 0.0020237532265384864, 0.0020075644576495566, 0.00196917852110609", \
            "0.0020584108709696073, 0.002130039005901306, 0.002139409941486965, 0.0021438184950825136, 0.0021395277967624082, 0.0021228726731025555, 0.002084027057352753", \
            "0.0023792358864651894, 0.002450987385860767, 0.00246190462942279, 0.002466777852260426, 0.002462371339735513, 0.0024451462775827424, 0.0024063832406927086", \
            "0.003151391789398124, 0.0032144716823452385, 0.003228619595206192, 0.0032337018442099093, 0.0032298968561412446, 0.003212410981275567, 0.00317215332938738", \
            "0.004855324821122485, 0.004889604724116103, 0.00492293512196246, 0.004940378321147317, 0.004940773484298252, 0.004923302454432897, 0.00488178547716712" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0010250411637051282, 0.0010890689376916634, 0.001194636582957875, 0.0012993050905366777, 0.0013592985093769563, 0.0013949097940214486, 0.0014183218864158868", \
            "0.0008928518246967889, 0.0009602849177325797, 0.0010658230762705327, 0.0011716459793163962, 0.0012317410789122348, 0.0012671984183815668, 0.0012904124399828996", \
            "0.000916333495733799, 0.0009817961145246344, 0.0010880708535307036, 0.0011933841208106514, 0.0012536159282661582, 0.0012889722118237927, 0.0013118819522013549", \
            "0.0010444857006679262, 0.00109910964005034, 0.00120498329059236, 0.0013103197945992838, 0.0013700874519554252, 0.001405148754597536, 0.001428412827460783", \
            "0.0013987932089839369, 0.001425613614461993, 0.0015299044137485219, 0.001634620979547064, 0.0016936677552624165, 0.0017274530452313379, 0.0017503739366312092", \
            "0.002223541479759059, 0.00219967633696426, 0.0023005427209042634, 0.002403268898206961, 0.002460933209217993, 0.0024943055484947687, 0.002516513304181472", \
            "0.004024160183212635, 0.00392161259939762, 0.004014221008940267, 0.004112235434396008, 0.004166941049325449, 0.004198383106539187, 0.004218955684189677" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "WE";
    }
  }
}
