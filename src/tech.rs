use crate::geom::{Layer, Nm};

// LAYERS
pub const DNWELL: Layer = Layer::new(64, 18);
pub const NWELL: Layer = Layer::new(64, 20);
pub const DIFF: Layer = Layer::new(65, 20);
pub const TAP: Layer = Layer::new(65, 44);
pub const POLY: Layer = Layer::new(66, 20);
pub const LICON: Layer = Layer::new(66, 44);
pub const NPC: Layer = Layer::new(95, 20);
pub const LI: Layer = Layer::new(67, 20);
pub const LI_LABEL: Layer = Layer::new(67, 5);
pub const MCON: Layer = Layer::new(67, 44);
pub const MET1: Layer = Layer::new(68, 20);
pub const MET1_LABEL: Layer = Layer::new(68, 5);
pub const MET1_PIN: Layer = Layer::new(68, 16);
pub const VIA1: Layer = Layer::new(68, 44);
pub const MET2: Layer = Layer::new(69, 20);
pub const MET2_LABEL: Layer = Layer::new(69, 5);
pub const MET2_PIN: Layer = Layer::new(69, 16);
pub const VIA2: Layer = Layer::new(69, 44);
pub const MET3: Layer = Layer::new(70, 20);
pub const MET3_LABEL: Layer = Layer::new(70, 5);
pub const MET3_PIN: Layer = Layer::new(70, 16);
pub const VIA3: Layer = Layer::new(70, 44);
pub const MET4: Layer = Layer::new(71, 20);
pub const CAPM: Layer = Layer::new(89, 44);
pub const NSDM: Layer = Layer::new(93, 44);
pub const PSDM: Layer = Layer::new(94, 20);
pub const HVI: Layer = Layer::new(75, 20);
pub const HVNTM: Layer = Layer::new(125, 20);

/// Manufacturing grid.
pub const GRID: Nm = 5;

// RULES
// Values in nm from the kit's KLayout deck (sky130A_mr.drc) and the drc
// section of the Magic tech file (sky130A.tech); where the two differ, the
// larger bound is kept. Names are the kit's rule names.

pub const POLY_13_MV_L_MIN: Nm = 500; // poly.13, MV gate length
pub const DIFFTAP_14_MV_DIFF_W: Nm = 290; // diff/tap.14
pub const DIFFTAP_20_NTAP_PTAP: Nm = 760; // diff/tap.20 with diff/tap.17 and 19
pub const DIFFTAP_11_PTAP_NWELL: Nm = 130; // diff/tap.11
pub const DIFFTAP_19_NWELL_MV_NTAP: Nm = 330; // diff/tap.19
pub const DIFFTAP_22_HVI_ENC: Nm = 180; // diff/tap.22, hvdifftap.22 of the kit's sky130A.lydrc, which sky130A_mr.drc lacks
pub const POLY_2_SPACE: Nm = 210; // poly.2
pub const POLY_7_DIFF_PAST_GATE: Nm = 250; // poly.7
pub const POLY_8_ENDCAP: Nm = 130; // poly.8
pub const LICON_1_SIZE: Nm = 170; // licon.1
pub const LICON_2_SPACE: Nm = 170; // licon.2
pub const LICON_5A_DIFF_ENC: Nm = 40; // licon.5a
pub const LICON_7_TAP_ENC: Nm = 120; // licon.7, one direction
pub const LICON_8_POLY_ENC: Nm = 50; // licon.8
pub const LICON_8A_POLY_ENC_DIR: Nm = 80; // licon.8a
pub const LICON_11_GATE_SPACE: Nm = 55; // licon.11
pub const LICON_14_PC_DIFF: Nm = 190; // licon.14
pub const LICON_9_PC_PDIFF: Nm = 235; // licon.9 with psdm.5a
pub const NPC_LICON_ENC: Nm = 100; // npc grown about poly contacts, as Magic writes it
pub const LI_1_WIDTH: Nm = 170; // li.1
pub const LI_5_LICON_ENC: Nm = 80; // li.5
pub const CT_1_SIZE: Nm = 170; // ct.1, mcon
pub const CT_2_SPACE: Nm = 190; // ct.2
pub const M1_4_MCON_ENC: Nm = 30; // m1.4
pub const M1_5_MCON_ENC_DIR: Nm = 60; // m1.5
pub const VIA_1A_SIZE: Nm = 150; // via.1a
pub const VIA_2_SPACE: Nm = 170; // via.2
pub const VIA_5A_M1_ENC_DIR: Nm = 85; // via.5a
pub const M2_2_SPACE: Nm = 140; // m2.2
pub const M2_5_VIA_ENC_DIR: Nm = 85; // m2.5
pub const VIA2_1A_SIZE: Nm = 200; // via2.1a
pub const VIA2_2_SPACE: Nm = 200; // via2.2
pub const VIA2_5_M3_ENC_DIR: Nm = 85; // via2.5 and via2.4
pub const M3_1_WIDTH: Nm = 300; // m3.1
pub const M3_2_SPACE: Nm = 300; // m3.2
pub const NSDM_PSDM_DIFF_ENC: Nm = 125; // nsd.5a and psd.5a
pub const HVNTM_MV_NDIFF_ENC: Nm = 185; // hvntm.3, the growth Magic uses
pub const NWELL_5A_DNWELL_OUT: Nm = 400; // nwell.5a, nwell past the deep n-well edge
pub const NWELL_6_DNWELL_IN: Nm = 1030; // nwell.6, nwell inside the deep n-well edge
pub const CAPM_1_WIDTH: Nm = 1000; // capm.1
pub const CAPM_2A_SPACE: Nm = 840; // capm.2a
pub const CAPM_3_M3_ENC: Nm = 140; // capm.3
pub const CAPM_4_VIA3_ENC: Nm = 140; // capm.4
pub const CAPM_5_VIA3_SPACE: Nm = 140; // capm.5
pub const CAPM_11_M3_SPACE: Nm = 1340; // capm.11 in Magic, capm.2b_a from the grown plate in KLayout
pub const VIA3_1_SIZE: Nm = 200; // via3.1a and via3.1b
pub const VIA3_2_SPACE: Nm = 200; // via3.2
pub const VIA3_5_M3_ENC_DIR: Nm = 90; // via3.5, kept on every side
pub const M4_1_WIDTH: Nm = 300; // m4.1
pub const M4_2_SPACE: Nm = 300; // m4.2
pub const M4_3_VIA3_ENC: Nm = 65; // m4.3
pub const M4_4A_AREA: i128 = 240_000; // m4.4a, nm^2
pub const M4_5B_WIDE_SPACE: Nm = 400; // m4.5b, beside metal wider than 3 um
pub const M4_WIDE: Nm = 3000; // m4.5b, the width above which a shape is wide

/// Round down to the grid.
pub fn snap(v: Nm) -> Nm {
    v - v.rem_euclid(GRID)
}
