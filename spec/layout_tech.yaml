# Layout technology table of the project (IHP SG13G2), read by igalo/lytech.py and nothing else.
#
# layers: name -> [GDS layer, datatype] (kit layer map, libs.tech/klayout/tech/sg13g2.lyp); purposes `pin` and
#         `text` of the routing metals are the LVS pin box and label.
# rules:  every design rule the generators use, by its manual ID (the kit's DRC deck names: "M1.b" is the JSON
#         key "M1_b" in libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json). The value is read from
#         the kit's file at run time, never retyped here; `what` says what the rule is.
# choices: project numbers (routing pitch, wire widths, gaps) with the rules they must satisfy; lytech.check()
#         proves each against the kit values (a choice below its rule is an error, not a warning).
kit_rules: libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
grid: 0.005
dbu: 0.001

layers:
  Activ: [1, 0]
  GatPoly: [5, 0]
  Cont: [6, 0]
  nSD: [7, 0]
  Metal1: [8, 0]
  Metal1.pin: [8, 2]
  Metal1.text: [8, 25]
  Metal2: [10, 0]
  Metal2.pin: [10, 2]
  Metal2.text: [10, 25]
  pSD: [14, 0]
  Via1: [19, 0]
  Via2: [29, 0]
  Metal3: [30, 0]
  Metal3.pin: [30, 2]
  Metal3.text: [30, 25]
  NWell: [31, 0]
  MIM: [36, 0]
  ThickGateOx: [44, 0]
  Via3: [49, 0]
  Metal4: [50, 0]
  Metal4.pin: [50, 2]
  Metal4.text: [50, 25]
  TEXT: [63, 0]
  Via4: [66, 0]
  Metal5: [67, 0]
  Metal5.pin: [67, 2]
  Metal5.text: [67, 25]
  TopVia1: [125, 0]
  TopMetal1: [126, 0]
  TopMetal1.pin: [126, 2]
  TopMetal1.text: [126, 25]

rules:
  Act.a: Activ minimum width
  Act.b: Activ space
  Gat.d: GatPoly space to Activ
  Gat.b: GatPoly space
  Cnt.a: Cont size (square)
  Cnt.b: Cont space
  Cnt.c: Activ enclosure of Cont
  Cnt.d: GatPoly enclosure of Cont
  Cnt.f: Cont on GatPoly space to Activ
  pSD.c: pSD enclosure of P+ Activ
  pSD.d: pSD space to N+ Activ
  NW.b1: NWell space (different potential)
  NW.c1: NWell enclosure of P+ Activ in ThickGateOx
  NW.d1: NWell space to N+ Activ in ThickGateOx
  NW.e1: NWell enclosure of N+ Activ (well tie) in ThickGateOx
  TGO.c: ThickGateOx enclosure of Activ
  TGO.e: ThickGateOx space (shapes closer are merged by the deck and flagged)
  Mim.g: maximum area of one MIM plate (um2)
  M1.a: Metal1 minimum width
  M1.b: Metal1 space
  M1.c1: Metal1 end-of-line enclosure of Cont
  V1.a: Via1 size
  V1.c1: Metal1 end enclosure of Via1
  Vn.a: Via2-Via4 size
  Vn.c1: Metaln end enclosure of Vian
  Mn.a: Metal2-Metal5 minimum width
  Mn.b: Metal2-Metal5 space
  Mn.d: Metal2-Metal5 minimum area (um2)
  TV1.a: TopVia1 size
  TV1.c: Metal5 enclosure of TopVia1
  TV1.d: TopMetal1 enclosure of TopVia1
  TM1.a: TopMetal1 minimum width
  TM1.b: TopMetal1 space
  Mim.c: Metal5 enclosure of MIM
  LU.b: maximum distance of N+ Activ from a p-substrate tie

choices:
  # routing grid: vertical Metal3 stubs and spines, horizontal Metal4 tracks, one wire a pitch
  pitch: {value: 0.60, rule: "wire + Mn.b", why: "a 0.30 um wire with its 0.30 um via pad on every grid point"}
  wire: {value: 0.30, rule: "Mn.a", why: "0.30 um: the via pad (Vn.a + 2 Vn.c1 = 0.29) fits the wire"}
  via_pad: {value: 0.30, rule: "Vn.a + 2*Vn.c1", why: "Metal1..Metal4 pad around one 0.19 um via"}
  tap_h: {value: 0.60, rule: "Act.a", why: "substrate / well tie strip height"}
  item_gap: {value: 1.30, rule: "NW.d1 + NW.c1", why: "gap between devices in a row: PMOS wells of two potentials or an NMOS beside a PMOS well"}
  row_gap: {value: 1.30, rule: "NW.d1 + NW.c1", why: "space between a row and its channel"}
  well_gap: {value: 1.80, rule: "NW.b1", why: "space between two wells of different potential"}
  tap_pitch: {value: 15.0, rule: "LU.b", max: true, why: "every N+ Activ within 20 um of a substrate tie (one tie strip per row)"}
  shield_space: {value: 0.30, rule: "Mn.b", why: "VOUT sense wire to its grounded Metal2 shields"}
  shield_width: {value: 0.30, rule: "Mn.a", why: "width of each shield (the band the layer check requires covered)"}
  sense_width: {value: 0.30, rule: "Mn.a", why: "VOUT sense wire (divider current only, ~50 uA)"}

# Sign-off limits the layout graders hold (Lab 5 and `make layout`): the kit's full DRC deck without density
# (density and fill apply to a finished tile only), LVS exact (pins and device sizes compared), and the
# layer checks of igalo/lycheck.py. The area row of the regulator is in spec/ldo.yaml (row `area`).
signoff:
  drc_errors_max: 0
  lvs_size_errors_max: 0
  lvs_connectivity_errors_max: 0
