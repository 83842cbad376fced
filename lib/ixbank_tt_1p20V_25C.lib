/* Written by ixbank charz ix_lat_x1. Do not edit. */
library (ixbank_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ixbank_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ixbank_tt_1p20V_25C;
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
    cell_leakage_power : 272.87722976820004;
    leakage_power () {
      value : 223.6656468;
      when : "!D&!WE&!RE&!IQ";
    }
    leakage_power () {
      value : 273.8103048;
      when : "!D&!WE&!RE&IQ";
    }
    leakage_power () {
      value : 308.30106684;
      when : "!D&!WE&RE&!IQ";
    }
    leakage_power () {
      value : 334.61302512;
      when : "!D&!WE&RE&IQ";
    }
    leakage_power () {
      value : 209.23126091999998;
      when : "!D&WE&!RE&!IQ";
    }
    leakage_power () {
      value : 293.86668108;
      when : "!D&WE&RE&!IQ";
    }
    leakage_power () {
      value : 284.92730808;
      when : "D&!WE&!RE&!IQ";
    }
    leakage_power () {
      value : 212.2594656492;
      when : "D&!WE&!RE&IQ";
    }
    leakage_power () {
      value : 369.56266404;
      when : "D&!WE&RE&!IQ";
    }
    leakage_power () {
      value : 273.0623017692;
      when : "D&!WE&RE&IQ";
    }
    leakage_power () {
      value : 215.21214168;
      when : "D&WE&!RE&IQ";
    }
    leakage_power () {
      value : 276.01489043999993;
      when : "D&WE&RE&IQ";
    }
    pin (D) {
      direction : input;
      capacitance : 0.008961109598125808;
      rise_capacitance : 0.008802376680827128;
      fall_capacitance : 0.008961109598125808;
      max_transition : 2.5074;
      timing () {
        related_pin : "WE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0186328125, 0.016887500000000003, 0.017392248535156262, 0.02633865203857424", \
            "0.14008789062500002, 0.14968710937500002, 0.18429813537597659, 0.22011789748668673", \
            "0.22658593749999997, 0.22745859374999997, 0.2833618072509764, 0.3605710462172823", \
            "0.31456079101562506, 0.30321625976562505, 0.35455738525390645, 0.44772120528221176" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.03416015625, 0.11793515624999998, 0.16062031249999997, 0.20219994303385413", \
            "0.1518552734375, 0.3569294921874999, 0.43083213348388666, 0.5079415720919769", \
            "0.22424999999999998, 0.4668484375, 0.6719559478759766, 0.8774629580577215", \
            "0.2916638183593751, 0.5237903808593752, 0.745586073303223, 1.0000547593673075" \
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
            "-0.017632812499999997, -0.015887500000000002, -0.01639224853515626, -0.02533865203857424", \
            "-0.13908789062500002, -0.14868710937500004, -0.18329813537597658, -0.21911789748668672", \
            "-0.22558593749999997, -0.22645859374999996, -0.2823618072509764, -0.3595710462172823", \
            "-0.31356079101562506, -0.3022162597656251, -0.35355738525390645, -0.4467212052822118" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.03316015625, -0.11693515624999999, -0.15962031249999994, -0.20119994303385413", \
            "-0.1508552734375, -0.3559294921874999, -0.4298321334838867, -0.5069415720919769", \
            "-0.22374999999999998, -0.4658484375, -0.6709559478759766, -0.8764629580577215", \
            "-0.2906638183593751, -0.5227903808593752, -0.744586073303223, -0.9990547593673076" \
          );
        }
      }
      internal_power () {
        when : "!WE";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0005449856883001057, -0.0005449067195256417, -0.0005453005280957695, -0.0005454327473153216, -0.000545554594326413, -0.0005458755458177031, -0.0005454206838924552" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0010396113319298434, 0.0010374630748676617, 0.0010376958291344013, 0.0010376506247683714, 0.0010378269183430127, 0.0010378611202622424, 0.0010384377323595405" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.005151253792094364;
      rise_capacitance : 0.005151253792094364;
      fall_capacitance : 0.004979421777081814;
      max_transition : 2.5074;
      timing () {
        related_pin : "WE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.04330468750000001, 0.20433431396484378, 0.2913162343621254, 0.37261559523918364" \
          );
        }
      }
      internal_power () {
        when : "(D&IQ)|(!D&!IQ)";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0008934205088030558, -0.001030664972809834, -0.0009280802536905418, -0.0005917229395810219, 0.00025932250614112693, 0.002222850548934983, 0.0064944448484376485" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.007371844166961605, 0.007341100065075845, 0.007479166322643882, 0.007850115144118423, 0.00873800675371295, 0.01073330921106939, 0.015029631371374797" \
          );
        }
      }
    }
    pin (RE) {
      direction : input;
      capacitance : 0.004296854185983241;
      rise_capacitance : 0.004296854185983241;
      fall_capacitance : 0.0040908493415027615;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      capacitance : 0.0015529066523396094;
      rise_capacitance : 0.0015528746383887092;
      fall_capacitance : 0.0015529066523396094;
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
            "0.10761171269254757, 0.26557074033779987, 0.3741555607158136, 0.5535230344232162, 0.8537850532005078, 1.3541753331076518, 2.188133684917012", \
            "0.13890590162634836, 0.2968837222516151, 0.40549188074284614, 0.5848936270477663, 0.8851916433345882, 1.385585391154272, 2.2195512313604544", \
            "0.17078726382561485, 0.32891246111885714, 0.437588535782484, 0.6170251027385133, 0.9173324236097776, 1.4177472294038018, 2.251716561970059", \
            "0.2182141872512717, 0.3770982640948128, 0.48585400283382457, 0.6653444160160858, 0.9656891674224573, 1.4661362559863405, 2.3001240186800667", \
            "0.2828836284445047, 0.4436729023701069, 0.5525893411793503, 0.732181761905998, 1.0325759446837928, 1.5330438617506779, 2.3670657831443425", \
            "0.366800649675265, 0.5332565901338578, 0.6421678364743024, 0.8219038559803138, 1.1225399521261554, 1.6230397388289202, 2.457087095966429", \
            "0.47132492878074217, 0.652890294051941, 0.7621587931496353, 0.941973457996467, 1.2425990308285746, 1.7433588374594287, 2.5775630826345135" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03388853334770004, 0.25138917245332176, 0.4025841500010478, 0.6527557151411718, 1.0716219082897636, 1.7696746186392283, 2.9331314372887736", \
            "0.03392943180689736, 0.25117106498302705, 0.4027007258921344, 0.6527329777409849, 1.0716193045224862, 1.7696924608921651, 2.9331316155950953", \
            "0.03436547244519101, 0.2514105338379467, 0.4026187640528148, 0.6527847454564556, 1.0716186929074722, 1.7696558219449612, 2.933128114209213", \
            "0.03609975064439575, 0.25130732346268503, 0.4025690064462896, 0.6527415764776182, 1.0716093559062518, 1.7696754162377435, 2.9331257009144656", \
            "0.0404758551869273, 0.2518401344288781, 0.403088905048988, 0.6530213757034888, 1.0716266162389452, 1.7696972273333869, 2.9331297578562667", \
            "0.04991215889824587, 0.2531841760685627, 0.4034735894550159, 0.6534592028525597, 1.0721067995543752, 1.769939287851652, 2.9331286743563534", \
            "0.06640843060624999, 0.2589432468718529, 0.4059310100324141, 0.6543479053675564, 1.072702174613897, 1.7704727254128958, 2.93359269012288" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.09722525089236597, 0.2073136633477132, 0.2818239385853643, 0.40479645379204177, 0.6105091373956794, 0.9532074344738466, 1.5242464173915684", \
            "0.12980776214356776, 0.2399661265824804, 0.31450234911003183, 0.4374919138680528, 0.6432201167575412, 0.9859251955416327, 1.5569794979087008", \
            "0.16144536619223912, 0.27200659351218537, 0.3465792684215037, 0.46960158232937377, 0.6753591644433284, 1.0180847790254046, 1.5891630464323765", \
            "0.2071722599104467, 0.32012791059663026, 0.3947495095524074, 0.5178318301378779, 0.7236323875147077, 1.0664232838432108, 1.6375364481254595", \
            "0.26845006697191215, 0.384846094755629, 0.45987038016631626, 0.5833885103986056, 0.7893094847046139, 1.132181079045632, 1.70336562275546", \
            "0.3460985298435658, 0.47059356537149605, 0.5457265542307708, 0.6692242300730813, 0.8756745549465652, 1.2190641631167771, 1.7903931237897666", \
            "0.43879260497868827, 0.5818493932767824, 0.6585203260014154, 0.782443594742755, 0.988887646454404, 1.3324327742072566, 1.9046097135304338" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024772285691086294, 0.16484156920527626, 0.26405767094192645, 0.42793388677134153, 0.7021721354731109, 1.1594192577709246, 1.9215276493477016", \
            "0.024812348870974735, 0.1648395291611551, 0.26413848918483745, 0.4278899514002801, 0.7022118631312952, 1.1594341317534884, 1.9215276506945418", \
            "0.02570849931754936, 0.16489502443915333, 0.2639039601259322, 0.42784373504922657, 0.7021987359070964, 1.1594231100629497, 1.9215043427426932", \
            "0.028258939144009405, 0.1657168809539637, 0.2643631713939895, 0.42795739461740695, 0.7021408418790853, 1.1594389913307268, 1.9215270551397623", \
            "0.03296637980210918, 0.1672468822467925, 0.26549116169525816, 0.4288413530369381, 0.7026516749213516, 1.159403163200667, 1.921524258209169", \
            "0.04272931036870701, 0.17049482832288396, 0.2668611629241739, 0.42961968907737935, 0.7035659000044674, 1.1604234159592417, 1.921876679854874", \
            "0.05931963537329284, 0.180897054439664, 0.27279446837291554, 0.4321351055772837, 0.7044879475060141, 1.1613959159876692, 1.922997809258665" \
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
            "0.1297233419124628, 0.28766479541732687, 0.39627477878473527, 0.5756487852214774, 0.8759084715073815, 1.3762933883546653, 2.2102460230014995", \
            "0.1645124611818478, 0.322470485363853, 0.4310688878191801, 0.6104411106837299, 0.9107000879822958, 1.4110827755490276, 2.24503451938575", \
            "0.18841466138509164, 0.34633312746296724, 0.4549391779864705, 0.6343113291229554, 0.9345777852451095, 1.4349591490576783, 2.2689086207816707", \
            "0.22128320215179234, 0.37915730346835497, 0.4877852100984785, 0.6671659176547671, 0.9674398522386626, 1.4678330629331076, 2.3017837022047534", \
            "0.26547332117826855, 0.42335389672814394, 0.5319554650095211, 0.7113561190314073, 1.0116440406990461, 1.5120401428395993, 2.3459896312896515", \
            "0.3240692169243352, 0.4819036586071489, 0.5905232197464927, 0.7699617580748583, 1.0702521662161006, 1.570671469153094, 2.4046265575465964", \
            "0.40019042936043064, 0.5580853461745877, 0.6667300890294143, 0.8461486539978015, 1.1464499773618093, 1.6468862530869994, 2.480863629100791" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03379758584658929, 0.2511796811955677, 0.4025848682401135, 0.6527728061930709, 1.0716215224228427, 1.7696682052144996, 2.9331305285817866", \
            "0.033816737024216656, 0.2512931178377202, 0.4025432512595013, 0.6526957373980968, 1.0716011405773738, 1.7696930166158926, 2.9331299721379147", \
            "0.03381859070159962, 0.25133730281468847, 0.40252666732487585, 0.6526894490876596, 1.0716105571168864, 1.7696899464305909, 2.9331308084675216", \
            "0.03385819495389486, 0.25115636874918934, 0.4026251960270769, 0.6527677668676481, 1.0715672216838141, 1.7696944531570795, 2.9331314366314394", \
            "0.03388648488619021, 0.25116771180947683, 0.4026609515628552, 0.6526829783990774, 1.0716065653382867, 1.7696792975561955, 2.933130956647511", \
            "0.03391971745205563, 0.2512271109425532, 0.40268105811599303, 0.6527989354051542, 1.0716395284097928, 1.7696659554602374, 2.933125559939975", \
            "0.03396401970349615, 0.2513673398213061, 0.4026661542728592, 0.652794255581047, 1.0715771690584726, 1.7697081478870587, 2.9331367239935426" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10762964822263853, 0.21750992021741497, 0.29202614134288063, 0.41503844716395644, 0.6208509649318408, 0.9637002592053017, 1.5348983094732636", \
            "0.13948723113514302, 0.2493830942221165, 0.32390330769854336, 0.44690768195329733, 0.6527275851212411, 0.9955815256306313, 1.5667925100196238", \
            "0.16400810630616353, 0.27392685626584096, 0.34845530651914897, 0.4714743019585126, 0.677289715467335, 1.0201473299764174, 1.5913820803558238", \
            "0.20042322843908714, 0.3104410714352709, 0.38498343571051313, 0.5080178964531548, 0.7138549026648383, 1.056733712056146, 1.6279888571036305", \
            "0.25089864542034807, 0.36137427317374365, 0.4358774007670565, 0.5588529594107119, 0.7647259728120704, 1.1076542365434594, 1.67896433638117", \
            "0.31650830310106126, 0.42789364128509116, 0.5024318904018731, 0.6254926651853268, 0.8313015098694057, 1.174220365153791, 1.7456350261023332", \
            "0.3982846737077394, 0.5111521679038513, 0.5857714789650842, 0.7088521242207491, 0.9147160729408896, 1.2576874738276744, 1.8291488277595267" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02445233841625222, 0.1647838453074316, 0.26409389586672244, 0.42788125150866485, 0.7022075478836329, 1.1594332103390674, 1.9215219760552078", \
            "0.024468077540529147, 0.16477626948868332, 0.2640834832468679, 0.42792974617009555, 0.7022203667731857, 1.1594326906824701, 1.9215251655986119", \
            "0.024554047854443966, 0.16484579032518615, 0.26392241245546233, 0.4278628659140218, 0.7021969824672694, 1.1594417795880188, 1.9215238784672504", \
            "0.024733461384898747, 0.1648790150095136, 0.26403747908634073, 0.42790733055730995, 0.7022265346191502, 1.1594411015680786, 1.9215069055261427", \
            "0.025309315247548828, 0.16490535800928358, 0.2638438043526729, 0.4278100151866758, 0.7021356590818191, 1.1594296593433122, 1.9215277979541445", \
            "0.02636420726487254, 0.16524585964808652, 0.26412252236645845, 0.42781017688513717, 0.7020663875715566, 1.1593508654409796, 1.9214779760647989", \
            "0.027982374163797404, 0.16591103058214546, 0.26451194720699006, 0.4278790394721324, 0.7021431200849721, 1.159315546673142, 1.921389194144808" \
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
            "0.04146771724226962, 0.19832855185309758, 0.3068703212277715, 0.4862246328553931, 0.7864817540050155, 1.2868721706015676, 2.120833637198801", \
            "0.06972564483935621, 0.2262959090951436, 0.3348111055273158, 0.5141676648663258, 0.8144189982156055, 1.314813105482403, 2.1487734930417717", \
            "0.08758733852171197, 0.24389711948509488, 0.3524168329292322, 0.5317439624054111, 0.8320015086427706, 1.332407720893992, 2.1663638641149556", \
            "0.11189816881521071, 0.2689908145697513, 0.3773468107585341, 0.5567158039455355, 0.8569467693688572, 1.3573197016459875, 2.191274954847578", \
            "0.1434395167944311, 0.30445546717512534, 0.4128468361194987, 0.5914260962214465, 0.8916468592477621, 1.3920018958498552, 2.225940691733364", \
            "0.18246465107100784, 0.3536911576634156, 0.46225528903861896, 0.6415196953692553, 0.9412513934082898, 1.4410498104386078, 2.274952934800912", \
            "0.22838230847609356, 0.42380845354246705, 0.5339672135639363, 0.7143965572509495, 1.0148952972266885, 1.515056932651833, 2.3478347976707354" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03710209150048083, 0.2512901748954138, 0.4025671531806547, 0.6527718149194294, 1.0716205194348039, 1.7696733082031273, 2.9331285504023503", \
            "0.034639989758355985, 0.25130546718627206, 0.40267095272641623, 0.6527822699993436, 1.0715480634460859, 1.7696929990630408, 2.93311100045655", \
            "0.03588436566974031, 0.25088079081195674, 0.4025852554525663, 0.6527542618405161, 1.0715620468517826, 1.7696705361283616, 2.933131078602229", \
            "0.04022792512553151, 0.24889344671391955, 0.401088609714648, 0.6526476178032337, 1.0715944596974987, 1.769693170628399, 2.933131844750851", \
            "0.04905365338693969, 0.24788596374808713, 0.3994818031822179, 0.6502345998181397, 1.0703088568637606, 1.7696939669357958, 2.9331317055223978", \
            "0.06393848672945067, 0.24955848299782676, 0.399559743531786, 0.6491509514186501, 1.0684955747609233, 1.767503038114227, 2.9327132956271393", \
            "0.0880206780336581, 0.2583717761630382, 0.405354120778569, 0.6529768726393599, 1.069377468949998, 1.7664695175465082, 2.930296515792652" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021748711163360558, 0.1268580915149665, 0.2015500942682848, 0.3253923858681724, 0.5327008839290936, 0.8764402238767094, 1.4483971742800579", \
            "0.04420793652928386, 0.15789131271394774, 0.23254425394755135, 0.35636711359260115, 0.5636153047329114, 0.9073248026837829, 1.4792540844437927", \
            "0.054898143098467064, 0.18900043469724656, 0.2635888926945819, 0.38733301143818555, 0.5945135763511264, 0.938189012500205, 1.5100992330253846", \
            "0.06416113986134181, 0.25069314429060774, 0.32623691685596407, 0.4497787802382123, 0.6568347694155328, 1.0004138147508805, 1.5722783721035507", \
            "0.06085291554061393, 0.3421516733002578, 0.4444615631195887, 0.5755418296371939, 0.7821459822209325, 1.1254251270376174, 1.697109625294793", \
            "0.015262725059927835, 0.45376421113775983, 0.6070490382110839, 0.7954896179466086, 1.0336158607436718, 1.3761885947254355, 1.947183146473708", \
            "-0.1472964863338296, 0.5567391893651432, 0.7949456216667113, 1.081167262113502, 1.4326527941780733, 1.8682559578978992, 2.4493372089272434" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015351886946435364, 0.1647957551935978, 0.2641092219928167, 0.42787957705842716, 0.7022083712263012, 1.1594314108675376, 1.921523601022962", \
            "0.030044845753168632, 0.16460092685220246, 0.2640323766163017, 0.42784800942000567, 0.7021860365269517, 1.1594245418078128, 1.9215266948612995", \
            "0.04341395286569152, 0.17011152203519692, 0.264170888588537, 0.427904937319624, 0.7021654537248356, 1.1593918616610106, 1.921506153113757", \
            "0.06727119745231999, 0.198901804009327, 0.27759646675826444, 0.42901022515691245, 0.702227328020916, 1.1594261817761928, 1.9215277747989274", \
            "0.10990438761370151, 0.2811591652366276, 0.34139319895196546, 0.4636914107339391, 0.708637886188114, 1.15944679142857, 1.921527974662555", \
            "0.1879269320709376, 0.4234064724770875, 0.5009124163203165, 0.6047082373539552, 0.7955790355973081, 1.1864543285646945, 1.921520135761079", \
            "0.33039536311030787, 0.6415649394408537, 0.7751078867639024, 0.9080310527077126, 1.096463817090909, 1.398017534798806, 2.0140592486123223" \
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
            "0.005557105149185287, -0.000440722741238037, -0.004393830387241215, -0.011717974867053477, -0.0254855967735898, -0.05148788899021565, -0.10129603877935499" \
          );
        }
        rise_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.011414186405837802, 0.04948950553475993, 0.08826509555328903, 0.16625342735379162, 0.32272535545210057, 0.6358118598034065, 1.2623810475825858" \
          );
        }
        cell_fall (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.03145595945466216, 0.05128336572775531, 0.06445097567580213, 0.08151665774833605, 0.10268115790948329, 0.12712020948582098, 0.15227660577356966" \
          );
        }
        fall_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00897218851512359, 0.024669195263412366, 0.03540305053185867, 0.05197901582308019, 0.07796285412871391, 0.12005723804106343, 0.19027202365768958" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0033805511191857896, 0.0034834274889793035, 0.0035056009792610227, 0.0035038671665875458, 0.0034861062037379827, 0.0034449199907828796, 0.0033642365263495716", \
            "0.003032506329229505, 0.003138954059775265, 0.0031654319829817297, 0.0031665973635837835, 0.0031501631346457265, 0.003109333273404737, 0.003028695304131554", \
            "0.0030639665741936184, 0.003179798508161082, 0.0032116269712733876, 0.003216625990077556, 0.003202801892010889, 0.003163600176461714, 0.0030837094993996475", \
            "0.0033540582018335, 0.003477945926879327, 0.003516484094743901, 0.003527037062136297, 0.0035174994454689164, 0.0034810778992153545, 0.0034023067099263897", \
            "0.004210704942257657, 0.0043133518478515, 0.004352841620477354, 0.004372732659965361, 0.0043692570533323104, 0.004336612034986841, 0.004260711747421275", \
            "0.0062198834002379425, 0.006279526271634871, 0.006326300481711071, 0.0063405967328559664, 0.0063420786554504085, 0.006315527798626974, 0.006243533993517168", \
            "0.010563509056233508, 0.010536150096722643, 0.010558753710138372, 0.010579069799732103, 0.010582668076901686, 0.010557405874558577, 0.010489289469678276" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012607023109079664, 0.012687083567917723, 0.012701269234613595, 0.01271626039000633, 0.012732524651794329, 0.01274857053173723, 0.012763850073951448", \
            "0.01227797641026964, 0.012367790060854523, 0.012385016401438447, 0.012403672808264878, 0.012423261055723495, 0.012441680924584154, 0.012459143334122364", \
            "0.012318415030325542, 0.012421591798335598, 0.01244485074858097, 0.012467601312456689, 0.012492360956008313, 0.012512610673471633, 0.012534088671112322", \
            "0.012614435196734504, 0.012725857077788253, 0.012753729615002854, 0.012783779459610097, 0.01281477272658559, 0.012843704964777372, 0.01286904291903835", \
            "0.013453717932524265, 0.013546832503005405, 0.01357739589225783, 0.013614377858205814, 0.013656440088951696, 0.013696599798369178, 0.013733263146993831", \
            "0.015452935178602885, 0.015507679688939142, 0.015534381626254671, 0.015572397471360558, 0.015621430483940478, 0.01567820708613995, 0.015736707649648986", \
            "0.019838617613653922, 0.019797171009842157, 0.01981256920103908, 0.01983179959678184, 0.019875968038944074, 0.019942256758810017, 0.02002917204375907" \
          );
        }
      }
      internal_power () {
        related_pin : "WE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00251322595871294, 0.002618002314685519, 0.0026408589792838045, 0.00264058005958419, 0.0026221891613780668, 0.002580355004421628, 0.0024989355720445284", \
            "0.0023952379810820404, 0.0025020894056457053, 0.002526553349110247, 0.002525332090190768, 0.0025073588684196503, 0.0024647448170462623, 0.0023824114456644186", \
            "0.0024938085975865997, 0.002605770956805264, 0.002630570731795126, 0.0026282411964144805, 0.002609583576444374, 0.0025666833686799184, 0.0024840464027845494", \
            "0.002788665310244359, 0.00290783965658873, 0.002933010236538908, 0.0029309512283172278, 0.0029129015561418, 0.0028703099266293463, 0.0027874432689764194", \
            "0.003601816427386503, 0.0037006574117236794, 0.0037236216065675955, 0.0037265572105095726, 0.003709895711422498, 0.0036679904631899364, 0.003585011532676076", \
            "0.005565284778611157, 0.005646321579388749, 0.005674786786202916, 0.005673014999429201, 0.00565720045021112, 0.005616749380719221, 0.005535517377087113", \
            "0.009895855484343128, 0.009985903247754424, 0.009998758947162694, 0.00999872164193274, 0.009986107617543507, 0.009946729632865744, 0.009868124465701723" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011062903825328858, 0.011146955896332165, 0.011158958460510376, 0.011169138500250404, 0.011182335505641586, 0.011197091675941767, 0.011212578089193263", \
            "0.010434261730108634, 0.010525235378870778, 0.010537756263334242, 0.01054840357015747, 0.01056046705770874, 0.01057775788354436, 0.010596098249868673", \
            "0.010425223603262769, 0.010524643059512421, 0.010536375554621596, 0.010548998684690053, 0.010562186854118964, 0.010581599362170523, 0.01060273179704259", \
            "0.010883460276978509, 0.010997559062401107, 0.011012591246518107, 0.011025818450587907, 0.011041489193382933, 0.01106324537828011, 0.011088186159512143", \
            "0.012375819878954733, 0.012481292211310393, 0.012496117155384819, 0.012512478975925655, 0.012531569917274379, 0.012557765111057847, 0.01259193304256479", \
            "0.01589102219701527, 0.01599088809463362, 0.016005413590444193, 0.016023433662793875, 0.016044026810982066, 0.016077686500718003, 0.016126504667433227", \
            "0.023176807791603082, 0.023283479638812613, 0.023299353265991467, 0.023308090314978904, 0.023329428035758767, 0.023365676253689453, 0.023430308744423478" \
          );
        }
      }
      internal_power () {
        related_pin : "RE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0024097075770400755, 0.002440857877359768, 0.0024598169494268133, 0.0024573371687174835, 0.0024395146077912377, 0.002398650598339105, 0.002317710137593301", \
            "0.0023230378201092717, 0.002365079068398446, 0.0023849707460261932, 0.002382873257533505, 0.002364477379373102, 0.002322858758135833, 0.0022413636930098996", \
            "0.0024477286099392564, 0.002495361272209643, 0.002515286097420846, 0.002513176002418284, 0.0024947758560629205, 0.002453264887958771, 0.0023711628251160935", \
            "0.0028140309366325882, 0.002868525306724732, 0.0028883808455435235, 0.0028873584212092355, 0.0028687485818414027, 0.002826448779265209, 0.002744621983440065", \
            "0.0037227050226662935, 0.003794880755071469, 0.003796955670106415, 0.003797714995173353, 0.003779574724438635, 0.0037366061914782863, 0.003653873742241541", \
            "0.005755736498828032, 0.005805435325305131, 0.0058365417037935866, 0.005841478530801004, 0.0058247042782653006, 0.005781795147506678, 0.005697466633250587", \
            "0.010098674752091799, 0.01016567131156813, 0.01017123211185589, 0.010194018162378386, 0.01019536834940381, 0.010156547088448752, 0.010069943075218978" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0010061653812366747, 0.0010413229213932368, 0.0010663872680668, 0.0011531460602764573, 0.0013008256516799767, 0.001383879043642828, 0.001432636367927877", \
            "0.0009410953438099007, 0.0009750240854276865, 0.0010004377923196013, 0.0010877963831434332, 0.0012362626183427528, 0.0013192442653117604, 0.00136849375508105", \
            "0.0010872229417257686, 0.0011092607650773766, 0.001133996053162532, 0.001221033510546724, 0.0013699216147891892, 0.0014534884512097488, 0.0015017802853707163", \
            "0.0014971456530618668, 0.001489360405412102, 0.0015130160427084991, 0.001599694813515017, 0.0017485215859739116, 0.0018307821417258591, 0.0018788085725646559", \
            "0.002476186451807637, 0.002408247624147721, 0.002428070012189836, 0.0025121348574284525, 0.0026596634230354028, 0.0027424227380715297, 0.0027895476072258884", \
            "0.004637036616975165, 0.004467286866390232, 0.0044757955173169925, 0.004554663937604062, 0.004701460751584753, 0.004783351564098256, 0.004830091182867838", \
            "0.009158751499172812, 0.008881688177406958, 0.008863168593318444, 0.008925484198134184, 0.009066770081530376, 0.00914642193249731, 0.00919134882018311" \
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
