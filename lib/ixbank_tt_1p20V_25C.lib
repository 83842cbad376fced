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
            "-0.0016339531389734446, -0.0016395534356245182, -0.0016399432714485165, -0.001639836126584959, -0.0016398751855227333, -0.0016396339060812373, -0.00163907187754086" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0016339392338152819, 0.001639423658013626, 0.001639735354363201, 0.0016396791182987575, 0.0016398888238341254, 0.0016401182649983623, 0.001640828210956799" \
          );
        }
      }
    }
    pin (WE) {
      direction : input;
      clock : true;
      capacitance : 0.00515748109019791;
      rise_capacitance : 0.00515748109019791;
      fall_capacitance : 0.0049798078256353415;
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
            "-0.0013757461082379888, -0.0015242266486359406, -0.0014212810944024801, -0.00108518457808731, -0.00023319866925414933, 0.0017304967862954556, 0.006002846293544083" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.007372265695555246, 0.007341880367660848, 0.007478994475951899, 0.00784965566712158, 0.008738657641206448, 0.010733947288961647, 0.015029726805297171" \
          );
        }
      }
    }
    pin (RE) {
      direction : input;
      capacitance : 0.0042891289612257;
      rise_capacitance : 0.0042891289612257;
      fall_capacitance : 0.004092177553716606;
      max_transition : 2.5074;
    }
    pin (Z) {
      direction : output;
      capacitance : 0.0015528542799417085;
      rise_capacitance : 0.001552747589314341;
      fall_capacitance : 0.0015528542799417085;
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
            "0.12972671728178709, 0.2876765506883223, 0.396294387388505, 0.5756850057111618, 0.8759569487722709, 1.3763420062264502, 2.21028593387937", \
            "0.164513673539624, 0.3224677069126221, 0.43107261877156805, 0.6104659732837788, 0.9107365922215586, 1.4111227640934974, 2.245071394348199", \
            "0.18841277155409544, 0.3463281746624317, 0.4549299061713358, 0.6343279925634219, 0.9346041486898334, 1.4349946925763348, 2.2689447528128013", \
            "0.22127845020023498, 0.37916645409834215, 0.48779451062542883, 0.6671748576605525, 0.9674688191463604, 1.4678563868711956, 2.3018057925135156", \
            "0.26547404784080897, 0.4233433093414064, 0.5319454043498403, 0.7113599690174595, 1.0116481938016033, 1.5120522211669836, 2.346010578941782", \
            "0.32407087367370474, 0.4818901771535746, 0.5905100506430959, 0.7699451736664144, 1.070232329907587, 1.5706524528612322, 2.4046093737414718", \
            "0.4001938404550008, 0.5580955089186123, 0.6667264454305603, 0.8461576438885774, 1.146464666495652, 1.646893710695416, 2.480870757967341" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033799962017133124, 0.25112172393301224, 0.4026241195486978, 0.6527896363708894, 1.0716104673521365, 1.7696629059056215, 2.933123726210676", \
            "0.033814376048499045, 0.25128870545288196, 0.402545536690027, 0.6527727020153695, 1.0715851901966258, 1.7696913365531652, 2.933129852937361", \
            "0.0338180452198746, 0.2512812907204643, 0.40256534532526606, 0.6526908417531462, 1.0716036553928943, 1.7696919700879918, 2.933130184791122", \
            "0.03385796208334033, 0.251156855522587, 0.40262311108622006, 0.6527694876487113, 1.0716203643136555, 1.7696955520603506, 2.933130914879468", \
            "0.03388724002282593, 0.251159892320268, 0.40266541466458045, 0.652680860525188, 1.071605706530624, 1.7696935039440187, 2.9331308076628213", \
            "0.033860704395134375, 0.25119105430222155, 0.40270270458253454, 0.652776563716177, 1.0716343518653544, 1.7696665742225237, 2.9331192361311467", \
            "0.03392208813832976, 0.2512850622312889, 0.4026806483563709, 0.6527959257263605, 1.0716146136814821, 1.7697094791467944, 2.9331380183385494" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.10775531066053809, 0.2176570225405589, 0.29216355460435883, 0.4151837502591703, 0.6210080181745935, 0.9638906796503786, 1.5351662968495687", \
            "0.13954344436516375, 0.24944258928679666, 0.323956575513153, 0.4469731573796764, 0.6528033519818978, 0.9957063999536647, 1.5669879181630162", \
            "0.1640555375610467, 0.2739623148176247, 0.3485006723111423, 0.47150108724952183, 0.6773403640188148, 1.0202563166053935, 1.591560918275936", \
            "0.200465716913767, 0.3104782109367589, 0.3850078594465447, 0.5080402078632185, 0.7139007523273384, 1.056815259331885, 1.6281459940798466", \
            "0.250930030083654, 0.36139953586628565, 0.43591935040331553, 0.5588896142788188, 0.764758532509637, 1.1077055342936883, 1.6790859968868714", \
            "0.31653358976280427, 0.42791337252807976, 0.5024708018347599, 0.6254875527222444, 0.8313216767126052, 1.174233457030645, 1.7456953150880639", \
            "0.39829589406922056, 0.5111673400675957, 0.5857904709745058, 0.7088715330595274, 0.9147267952141984, 1.2577021604422822, 1.8291924111889026" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024441794359254112, 0.16482858093427447, 0.2640818679606979, 0.4278719582165077, 0.7022274677583518, 1.1594427180774296, 1.9215278303823113", \
            "0.024475429744331305, 0.16482416640154762, 0.2640798082314601, 0.4279728642988204, 0.7021811092694588, 1.1594375519300806, 1.9215117682701015", \
            "0.024545940360168078, 0.16490553948320236, 0.2640633732381928, 0.42797165180027075, 0.702133277330273, 1.1594395956756836, 1.921525210574369", \
            "0.024756224775273908, 0.16486478177835928, 0.26399820739291613, 0.42792103459188774, 0.7022241068747185, 1.159424517546147, 1.9215272673189132", \
            "0.025319562978466634, 0.1648838435044066, 0.26391623308907375, 0.42787238934972827, 0.7021533606134505, 1.1594251974284315, 1.9215236427814", \
            "0.02637167732543662, 0.16528023948252107, 0.264190264002966, 0.42782290828504305, 0.702081577597143, 1.159350313460116, 1.9214829528302666", \
            "0.027961968356147546, 0.16591267267555085, 0.26451811697744, 0.4278968727860895, 0.7021421017451981, 1.1593263839385104, 1.9213982529984435" \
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
            "0.04146771633332345, 0.19832855247436162, 0.3068703212277715, 0.4862246328553931, 0.7864817540050155, 1.2868721706015676, 2.120833637198801", \
            "0.06972564483935621, 0.2262959090951436, 0.3348111055273158, 0.5141676648663258, 0.8144189982156055, 1.314813105482403, 2.1487734930417717", \
            "0.08758733802022896, 0.24389711948509488, 0.3524168329292322, 0.5317439624054111, 0.8320015086427706, 1.332407720893992, 2.1663638641149556", \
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
            "0.037101712086461944, 0.25129017473055076, 0.4025671531806547, 0.6527718149194294, 1.0716205194348039, 1.7696733082031273, 2.9331285504023503", \
            "0.034639989758355985, 0.25130546718627206, 0.40267095272641623, 0.6527822699993436, 1.0715480634460859, 1.7696929990630408, 2.93311100045655", \
            "0.035884365545209615, 0.25088079081195674, 0.4025852554525663, 0.6527542618405161, 1.0715620468517826, 1.7696705361283616, 2.933131078602229", \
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
            "0.021748714066178038, 0.1268581515657726, 0.20155015344384947, 0.3253924380603706, 0.5327006704025622, 0.8764346801802714, 1.4483707097288863", \
            "0.044207935724093844, 0.15789136763752445, 0.23254431911402784, 0.3563671512724424, 0.5636152442355618, 0.9073161950013138, 1.4792295703939136", \
            "0.05489814590725107, 0.18900048751431933, 0.2635889524300238, 0.3873330627865131, 0.5945133518637413, 0.9381841060248367, 1.5100748482566935", \
            "0.06416114041172173, 0.25069323088576007, 0.32623698897170894, 0.4497788303571162, 0.6568345549617658, 1.0004076535143966, 1.572253770424816", \
            "0.06085291640808692, 0.3421517460773774, 0.4444616186451031, 0.5755418033797466, 0.7821457251761138, 1.1254255621846194, 1.697086488397248", \
            "0.015262725547522683, 0.45376433956335427, 0.6070491278282153, 0.7954896785173498, 1.0336139910177935, 1.3761817750399046, 1.9471583474680405", \
            "-0.1472964863338296, 0.5567392560600873, 0.7949457732693995, 1.0811672939096746, 1.4326525182030974, 1.8682500011698524, 2.449317163266301" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015351890453544676, 0.16479582510890411, 0.2641093261861088, 0.4278796005997211, 0.7022084534031696, 1.1594304266702737, 1.9215231570426536", \
            "0.03004484456723689, 0.1646008936197296, 0.26403255334177445, 0.42784805849544855, 0.7021870237479562, 1.1594447582826133, 1.921527065409901", \
            "0.04341395575032012, 0.17011150058420707, 0.26417089348943984, 0.42790487946155786, 0.7021654307795113, 1.1594265147588452, 1.9215138779619623", \
            "0.06727119742778168, 0.1989013403964296, 0.2775960081419614, 0.4290102282330185, 0.702227336993651, 1.1594016448297675, 1.9215219165976902", \
            "0.10990438813601891, 0.2811590647300357, 0.34139302306619185, 0.46369372541760173, 0.7086382656328661, 1.1593930988966388, 1.9215272544879656", \
            "0.18792693260252108, 0.42340636691260713, 0.5009123084246964, 0.6047081726546472, 0.7956079723662698, 1.1864560752700355, 1.9214913517719976", \
            "0.33039536317790014, 0.6415650264791369, 0.7751077306036261, 0.9080309532499228, 1.0964641381465383, 1.3980325444732058, 2.014068179975839" \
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
            "0.005549164470439332, -0.00047235851437376296, -0.004452376390771492, -0.01182804886884969, -0.025702071533178376, -0.051910111012409874, -0.10215491328559267" \
          );
        }
        rise_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.011423792554039334, 0.04956976738014826, 0.08841549569699363, 0.1665682730416909, 0.32335014062543693, 0.63704534373337, 1.2648253552928872" \
          );
        }
        cell_fall (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.03139335236506133, 0.051206462947198425, 0.06443071969449682, 0.08130270127681402, 0.10275647857826511, 0.12692106572486114, 0.1519490100266956" \
          );
        }
        fall_transition (TIMING_DELAY_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.008964999842769694, 0.02503948918915098, 0.036051624435489135, 0.052669488174602624, 0.07930105972679909, 0.12207314901882352, 0.19395177353433427" \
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
            "0.0024858170638415895, 0.0025910050640564966, 0.0026157556227235043, 0.002616563525150927, 0.0025998226997823565, 0.0025579981948539556, 0.002475592593904059", \
            "0.00236724385639148, 0.002474138447269253, 0.002499324946757061, 0.0025007940605600923, 0.0024840515703122945, 0.0024413084294262707, 0.0023594077837516", \
            "0.002465783298375917, 0.0025763885546250744, 0.0026013116250471102, 0.0026012628744811884, 0.0025841822306062992, 0.002542266969088779, 0.002459703157607902", \
            "0.0027602167630649058, 0.002878275902874831, 0.002903596264057186, 0.002904220303615311, 0.0028871993506454476, 0.0028458599302711544, 0.002763428445083748", \
            "0.0035739863899417633, 0.003672506252740989, 0.00369553473556448, 0.003698637593188109, 0.003682343803530163, 0.0036407567365192273, 0.003558859875271741", \
            "0.0055378221725764076, 0.005620217491184588, 0.005647585188407272, 0.005646064803050161, 0.005630367439344874, 0.005590184069153538, 0.005509413759336699", \
            "0.0098684736783089, 0.009959095295917398, 0.009972374708540644, 0.009972489259076305, 0.009959734645568272, 0.009920534218130052, 0.009841929908427038" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.010995890884894785, 0.011080418136856892, 0.011091300090430764, 0.011103439657538822, 0.011116002629241414, 0.01113041058458389, 0.011146405583786878", \
            "0.010349867124607776, 0.010438384802277507, 0.010449361925372592, 0.010461975861979084, 0.010475629380201528, 0.010490706009537299, 0.010509793579049125", \
            "0.01033654960039314, 0.010434096715839569, 0.010445071927929693, 0.010458609445975434, 0.010472372990736428, 0.01049151395386118, 0.010510656243998195", \
            "0.01079473730345181, 0.010905048583323276, 0.010920226547568631, 0.010935180819758979, 0.010950001433006762, 0.010970794226624742, 0.010995500067776233", \
            "0.012286362994936488, 0.012387412332464326, 0.012403003060449601, 0.01241989242901361, 0.012438825228362762, 0.012461141926615344, 0.012494080682461437", \
            "0.015801241095229873, 0.01589786179981002, 0.01591246033694291, 0.015929194084720145, 0.015948992569337673, 0.015976656224027472, 0.016022227005262922", \
            "0.02308718015538745, 0.023191208713107994, 0.023204903589657388, 0.023215520038466237, 0.02323366951440436, 0.023265664027610343, 0.02332135445530362" \
          );
        }
      }
      internal_power () {
        related_pin : "RE";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0024097077399415556, 0.002440857731359727, 0.0024598169494268133, 0.0024573371687174835, 0.0024395146077912377, 0.002398650598339105, 0.002317710137593301", \
            "0.0023230378201092717, 0.002365079068398446, 0.0023849707460261932, 0.002382873257533505, 0.002364477379373102, 0.002322858758135833, 0.0022413636930098996", \
            "0.002447728610432113, 0.002495361272209643, 0.002515286097420846, 0.002513176002418284, 0.0024947758560629205, 0.002453264887958771, 0.0023711628251160935", \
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
            "0.001006169529492968, 0.001041328074287177, 0.0010663921928958141, 0.0011531504660829686, 0.0013008034611470271, 0.0013833421868816175, 0.0014301184543275957", \
            "0.0009410973864909376, 0.0009750291970226328, 0.0010004429221178272, 0.001087800641995029, 0.001236239319419924, 0.0013186740167136053, 0.0013660064001514453", \
            "0.0010872252315619279, 0.0011092658564706265, 0.0011340011179710539, 0.0012210379489849704, 0.0013698993597745762, 0.0014529173273182911, 0.0014992375111146337", \
            "0.001497148457111832, 0.0014893656860692846, 0.0015130211471448556, 0.0015996992053668095, 0.0017484988734178693, 0.0018301481589959832, 0.0018759423357657097", \
            "0.002476189839077248, 0.002408252911204326, 0.0024280751888443954, 0.002512139306813168, 0.0026596417947767578, 0.0027418582631069718, 0.0027870637948148873", \
            "0.00463704067634716, 0.004467291994960537, 0.004475800948500554, 0.004554668569786301, 0.004701403320270647, 0.004782783593745015, 0.00482703020730835", \
            "0.009158755961182036, 0.008881693510855193, 0.008863173932263742, 0.00892548945606493, 0.009066750175093945, 0.00914584687509275, 0.00918885279391259" \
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
