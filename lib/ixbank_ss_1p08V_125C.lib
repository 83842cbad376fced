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
            "0.00022314837965612812, 0.00022120538851764, 0.00022095361780440296, 0.00022086558538273571, 0.0002206102917137876, 0.00022047632250799895, 0.00022092682418445894" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0008868687671620878, 0.0008859219131640241, 0.0008860732890631999, 0.0008862695953807236, 0.0008861484309746105, 0.0008862886200356649, 0.0008868416560418993" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.004958182935167976;
      rise_capacitance : 0.004958182935167976;
      fall_capacitance : 0.004797677105736112;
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
            "0.00021388927168308186, -0.000020731803930789217, -0.00008781324568557217, -0.00003789457054867401, 0.00024562214305775865, 0.0009967747268897558, 0.002691722095536655" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.005886424566216688, 0.005762196038478963, 0.005817622638742356, 0.005959712293862904, 0.00628951138623068, 0.007030866541969307, 0.008670247417048454" \
          );
        }
      }
    }
    pin (RE) {
      direction : input;
      capacitance : 0.004258767048857525;
      rise_capacitance : 0.004258767048857525;
      fall_capacitance : 0.003942101356254951;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      capacitance : 0.0016380315380233764;
      rise_capacitance : 0.0016380315380233764;
      fall_capacitance : 0.0016377251432160857;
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
            "0.20466405390004877, 0.4532451770377292, 0.6242602873194388, 0.9068740142162011, 1.3799168945748248, 2.1682015103400114, 3.481943509026535", \
            "0.24202732784164666, 0.49062150934558657, 0.6616597988188808, 0.944267536546078, 1.4172940144939419, 2.2055809780265556, 3.5193089078115056", \
            "0.2757814791144145, 0.5243461366476803, 0.6953681419513846, 0.9779974983646519, 1.4510323673812557, 2.2393161255367997, 3.5530398433587584", \
            "0.32426898251649183, 0.5727662369998987, 0.7438187171725276, 1.0264528030965003, 1.4994857999266986, 2.2877719809957195, 3.6014920858345953", \
            "0.3906653910406827, 0.6391171699773138, 0.8101938550538816, 1.0928251855711995, 1.5658875158950232, 2.3541718526635806, 3.667893876125194", \
            "0.4793715960819203, 0.7278652407462788, 0.8989348143424736, 1.181608951080887, 1.6546761343019212, 2.44298277650828, 3.756709232083972", \
            "0.5957091841757155, 0.8442489833130877, 1.0153653717251934, 1.2980330417072252, 1.7711399692989993, 2.5594714574637223, 3.8732182043966867" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05246496088785701, 0.38998942419548893, 0.6249796863079303, 1.0134449925796911, 1.6638615580259415, 2.7477184027166697, 4.554028122412116", \
            "0.052504926084116034, 0.3900926069389318, 0.6249862129829961, 1.0134844823702513, 1.6638424892322914, 2.7477379814328615, 4.5540260427915555", \
            "0.052511831247107676, 0.3900124567907218, 0.6249942048441733, 1.013455712982981, 1.6638441281258172, 2.7477375707976304, 4.55402414528028", \
            "0.05250539981535823, 0.39017571308779025, 0.6250264945512944, 1.0134843733448, 1.6638303530846563, 2.747737765002193, 4.554021766623369", \
            "0.05258539810573251, 0.3901753233763236, 0.6250193328957716, 1.0134467958723996, 1.6638713522238393, 2.7477259222278274, 4.554032842164814", \
            "0.052570822569406914, 0.3900254304415935, 0.6250292002605403, 1.0135096214005952, 1.6638409364992677, 2.7477381752525374, 4.554024223091951", \
            "0.05261402831194962, 0.39017546686345295, 0.6250122198533078, 1.0135156727377899, 1.6638789995599401, 2.7477741444231936, 4.554033845490086" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.17029764761289923, 0.3528536874174058, 0.4771142106503829, 0.6823663540941859, 1.0257561818773964, 1.597808013958296, 2.550910342569034", \
            "0.20507371675879865, 0.3876471544481099, 0.5119299619769514, 0.7171657981433739, 1.0605644459030816, 1.6326176624788287, 2.5857354271241646", \
            "0.23710160132810798, 0.41966666072854103, 0.5439349544979192, 0.7491943672283727, 1.0925942695642599, 1.6646507567472284, 2.61777494033686", \
            "0.28841544420328524, 0.4710350916953533, 0.595314574926157, 0.8005879665204629, 1.1440044614139004, 1.7160786506365664, 2.669226314726485", \
            "0.3634595410821548, 0.546316137555474, 0.6706378345595797, 0.8759276967362943, 1.2193600871019346, 1.7914836090532316, 2.744677680188747", \
            "0.4661656578506675, 0.6500251636113386, 0.7742837216266655, 0.9795324688210258, 1.3229772080095061, 1.8951654718937587, 2.8484507620857347", \
            "0.598069568834467, 0.7837885514578911, 0.9081479091047321, 1.1134086043928793, 1.4568494047099558, 2.0290339955493697, 2.9824801528781184" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039822881283258615, 0.27308795456862944, 0.4370731132378976, 0.7083432317689689, 1.1626120531126622, 1.9196972363809197, 3.181441333833613", \
            "0.03983356489557994, 0.2731036643106532, 0.43699153067017443, 0.7083271199375852, 1.1625973463269441, 1.9196738294591906, 3.181427995855356", \
            "0.03986026102170643, 0.2730727350487603, 0.43706030016454134, 0.7083488964992227, 1.1625913720348042, 1.9196763218598831, 3.181428575438425", \
            "0.03997001948842302, 0.27295770532084007, 0.4370582220005653, 0.7083170187249228, 1.1626135208965502, 1.9197032348848646, 3.1814348351472153", \
            "0.040478082152353295, 0.27284476974474775, 0.436960716056215, 0.7083459271938007, 1.162615982102879, 1.9196871526215622, 3.1814241033071458", \
            "0.04164115230357582, 0.27316110471820787, 0.4369695892051932, 0.7081867590683889, 1.1624970996614568, 1.9196553718838656, 3.1814357047911708", \
            "0.043798666427037454, 0.27379852436032176, 0.43716289657879237, 0.7082402425811926, 1.1623591801236202, 1.9195076641599351, 3.181319300129637" \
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
            "0.06341205854958508, 0.31042650487004336, 0.4813914485837989, 0.7639839527513429, 1.2370151446540343, 2.0253240451501258, 3.3390721482079173", \
            "0.09744810967282914, 0.34439877900406884, 0.5153618221000629, 0.7979379225358636, 1.2709849788743386, 2.0592812494296537, 3.37303553901408", \
            "0.12323938437860013, 0.36985579659662365, 0.5408122653240587, 0.8233895370582736, 1.2964233484600132, 2.084715385883682, 3.3984680499112616", \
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
            "0.05466247621846336, 0.3900820572810687, 0.6250115099849648, 1.0134883430097004, 1.6638457820511365, 2.7477370850815173, 4.554030108017922", \
            "0.05428097071998774, 0.3901056722961482, 0.6250037609717358, 1.0134367246244271, 1.6638507709991062, 2.7477181990273496, 4.554032662632474", \
            "0.054031000866441366, 0.3900603248501697, 0.6250237239453833, 1.013488389854813, 1.663865986489196, 2.7477188145693106, 4.554024979258572", \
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
            "0.03175204300556779, 0.20817949884772524, 0.33448229968338394, 0.541706384033294, 0.8861599161145074, 1.4588977600090307, 2.4127244294469397", \
            "0.06155990305875499, 0.24006890895609917, 0.36633745940426743, 0.5735407124503543, 0.9179802916910144, 1.490704632046474, 2.4445174482826526", \
            "0.08015945450637874, 0.2718420552811131, 0.3980278701773516, 0.6051406234643152, 0.9495308085907218, 1.522221978649876, 2.476018105021237", \
            "0.10298517817943617, 0.3362594396789536, 0.4621908755631738, 0.6691091820496663, 1.013374036250314, 1.5859933853737838, 2.539748957421931", \
            "0.12265363566350963, 0.4608982742618614, 0.5917468901319478, 0.7980661768109092, 1.1419559830134727, 1.7143444928120637, 2.667956269903598", \
            "0.11698078554071992, 0.6390503269514968, 0.8258396380447557, 1.0576268401006825, 1.4001489087030339, 1.9716597776954852, 2.92472889760996", \
            "0.02680481812961675, 0.856211780089211, 1.1415296150280387, 1.4850967881849448, 1.9122251828122454, 2.488963004069124, 3.43994436076438" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02616905055288776, 0.2728817536122412, 0.43707893588023905, 0.7083349593635883, 1.162610002221362, 1.91970659552452, 3.1814269457079285", \
            "0.03770670815191793, 0.27304519745084493, 0.4370680449061219, 0.708304032347924, 1.162615291556605, 1.9197028925997257, 3.1814412079335077", \
            "0.053119279991238104, 0.2728915473978862, 0.43700158509860154, 0.7082923407093382, 1.1626127628162801, 1.9197012368218926, 3.1814385065012356", \
            "0.08095038170232596, 0.2855596236809239, 0.4375551597733879, 0.7083276582952523, 1.162616995846447, 1.9197069820768184, 3.181435353933895", \
            "0.1303220314682776, 0.34835233778508745, 0.4698465465168079, 0.713451105648508, 1.162605002344377, 1.919691282254131, 3.1814389603111906", \
            "0.21859726114885195, 0.5136848405977342, 0.6083113007606334, 0.79597856414344, 1.1861604575271274, 1.9196819064181003, 3.181439247019988", \
            "0.38164720729434803, 0.7940387422660882, 0.9241294891358847, 1.097631295919671, 1.3904648280322316, 2.004125325722046, 3.1853549961095635" \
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
            "0.011569048001595538, 0.001426704587479619, -0.004532563978791492, -0.015591848085948642, -0.03660366274271132, -0.07708538774893191, -0.15585965169309912" \
          );
        }
        rise_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.015048447908758977, 0.04943693008217911, 0.08689029162854155, 0.16241219888717545, 0.3140867484038546, 0.6174851730057372, 1.2248060835758516" \
          );
        }
        cell_fall (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0454630355136183, 0.08122902322128285, 0.08880537483477893, 0.11570661651916715, 0.1482865363379643, 0.18758320114527174, 0.23008366832863536" \
          );
        }
        fall_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.014143547130646018, 0.028676297022801722, 0.041869891425387294, 0.06316687377067451, 0.09567523346476663, 0.14655294556973186, 0.22917702221728387" \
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
            "0.0021879461083033885, 0.0022888103856479555, 0.0022990174336138813, 0.002302595478471762, 0.0022973722959530145, 0.0022788939117493363, 0.0022375462278889893", \
            "0.002012207407784992, 0.0021170243564180894, 0.0021268381856505833, 0.00213053228864681, 0.0021249849273174107, 0.0021060600961585654, 0.0020643273298558925", \
            "0.0020187814160521605, 0.0021256097453654353, 0.0021362787418694254, 0.0021401078563369406, 0.002134600551016835, 0.002115455687476059, 0.0020734468266885232", \
            "0.0020979532281983357, 0.0022102775166023395, 0.0022216892827825593, 0.0022260615231211845, 0.002220817250346018, 0.0022016073804854877, 0.0021593351657912614", \
            "0.0023528951564031186, 0.002464804290905326, 0.002477420688680742, 0.0024826147397362668, 0.0024781371356199637, 0.002459215727227385, 0.0024168700074125907", \
            "0.0030612954448745204, 0.0031472365256584173, 0.0031569856710256055, 0.00316345293003927, 0.0031601814021404587, 0.003141862648166369, 0.0031000330687233606", \
            "0.004713296841629695, 0.004780545184005996, 0.004794502887082729, 0.004801621626109466, 0.004798808735383812, 0.0047820257706918745, 0.00474156096613707" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00917895151480151, 0.009256621960488457, 0.009269034579035485, 0.009281749682320723, 0.009294513012267634, 0.009310865865522483, 0.009326971969905517", \
            "0.008738896886038712, 0.008818825679171888, 0.008832316052456693, 0.008843047446879354, 0.008858058433428377, 0.008875149118516189, 0.008892018748299976", \
            "0.00858301453757531, 0.008667619460695815, 0.008678704592636704, 0.008692162200872537, 0.008706490779051815, 0.008724429156281414, 0.008742427423591752", \
            "0.00858996670343651, 0.008683983507455952, 0.008696528600765295, 0.008709473237971974, 0.008724851563826078, 0.008743552958341621, 0.008764557306561433", \
            "0.009013838696013684, 0.009102130309801934, 0.009117192935881174, 0.00913276970709491, 0.00914960528644352, 0.0091707843130711, 0.00919532441911279", \
            "0.010298650770129002, 0.010372773608909846, 0.010388354430363678, 0.010405054128312993, 0.010424230968698175, 0.010449478182623633, 0.010479869371186725", \
            "0.013247721704591946, 0.013322600428803606, 0.013334026631273853, 0.01334991973079633, 0.013370677138690642, 0.01340182345188818, 0.013444193148120218" \
          );
        }
      }
      internal_power () {
        related_pin : "RE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00207987500947577, 0.0021292633041202266, 0.0021376155645390087, 0.0021415063581756277, 0.002137523725493844, 0.0021213496645909255, 0.0020830895192744388", \
            "0.0019378394302168643, 0.0019968444334884402, 0.002005178657745091, 0.0020091882554319276, 0.0020058205591266653, 0.001989430090789877, 0.0019510379758571044", \
            "0.0019513567997437244, 0.0020152345348959755, 0.0020237345037293812, 0.0020274444903058413, 0.0020237532265384864, 0.0020075644576495566, 0.00196917852110609", \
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
            "0.0010250139339082755, 0.0010890157634881581, 0.001194603342777428, 0.0012995746649139299, 0.0013610245941070673, 0.001399102806756562, 0.001424845371416659", \
            "0.0008928245859313601, 0.0009602321814555034, 0.0010657891746510529, 0.0011719113086983049, 0.001233480398717368, 0.001271421835566279, 0.0012968301961658508", \
            "0.0009163061111987578, 0.0009817398359506706, 0.0010880372829686314, 0.0011936524061818528, 0.0012554034504823743, 0.0012929649798817662, 0.0013181548460990875", \
            "0.0010444556579484526, 0.0010990568811656074, 0.001204948528588769, 0.0013106037316974702, 0.0013718792990991585, 0.0014095008250199145, 0.0014341606096981746", \
            "0.0013987559750108598, 0.0014255614566548319, 0.0015298695634213236, 0.0016349207640095973, 0.0016953898460356543, 0.0017314460539894524, 0.0017562551899924419", \
            "0.002223497032913461, 0.0021996257651866994, 0.002300511352666611, 0.002403538929087798, 0.002462619128838409, 0.0024982139709835123, 0.002522096880505934", \
            "0.004024110664571072, 0.003921563002172121, 0.004014192341951037, 0.004112509825737132, 0.004168572304037732, 0.004202141829740941, 0.004224573635250116" \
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
