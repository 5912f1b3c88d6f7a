// sky130A design rules

/// One rule value in nanometres (square nanometres for an area), with its SkyWater rule name as
/// the kit's KLayout deck (sky130A_mr.drc) or, for rules that deck leaves out, Magic's full rules
/// print it. Rules that neither deck checks are named as in the SkyWater periphery rules.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub nm: i64,
}

const fn rule(name: &'static str, nm: i64) -> Rule {
    Rule { name, nm }
}

/// Manufacturing grid.
pub const GRID: Rule = rule("x.1b", 5);

// Diffusion and tap
pub const DIFF_WIDTH: Rule = rule("difftap.1", 150);
pub const GATE_WIDTH: Rule = rule("difftap.2", 420);
pub const DIFF_SPACE: Rule = rule("difftap.3", 270);

// Poly
pub const POLY_WIDTH: Rule = rule("poly.1a", 150);
pub const POLY_SPACE: Rule = rule("poly.2", 210);
pub const POLY_DIFF_SPACE: Rule = rule("poly.4", 75);
pub const POLY_TAP_SPACE: Rule = rule("poly.5", 55);
pub const DIFF_EXTENSION: Rule = rule("poly.7", 250);
pub const POLY_ENDCAP: Rule = rule("poly.8", 130);

// Implants
pub const IMPLANT_WIDTH: Rule = rule("nsdm.2", 380);
pub const IMPLANT_SPACE: Rule = rule("nsdm.1", 380);
pub const IMPLANT_ENCLOSURE: Rule = rule("n/psdm.5a", 125);
pub const NPC_WIDTH: Rule = rule("npc.1", 270);
pub const NPC_GATE_SPACE: Rule = rule("npc.4", 90);

// Local interconnect contact
pub const LICON_SIZE: Rule = rule("licon.1", 170);
pub const LICON_SPACE: Rule = rule("licon.2", 170);
pub const DIFF_LICON_NPC_SPACE: Rule = rule("licon.4", 90);
pub const DIFF_ENCLOSES_LICON: Rule = rule("licon.5a", 40);
pub const DIFF_ENCLOSES_LICON_ONE_WAY: Rule = rule("licon.5c", 60);
pub const TAP_ENCLOSES_LICON_ONE_WAY: Rule = rule("licon.7", 120);
pub const POLY_ENCLOSES_LICON: Rule = rule("licon.8", 50);
pub const POLY_ENCLOSES_LICON_ONE_WAY: Rule = rule("licon.8a", 80);
pub const LICON_GATE_SPACE: Rule = rule("licon.11", 55);
pub const POLY_LICON_DIFF_SPACE: Rule = rule("licon.14", 190);
pub const NPC_ENCLOSES_POLY_LICON: Rule = rule("licon.15", 100);

// Local interconnect
pub const LI_WIDTH: Rule = rule("li.1", 170);
pub const LI_SPACE: Rule = rule("li.3", 170);
pub const LI_ENCLOSES_LICON_ONE_WAY: Rule = rule("li.5", 80);
pub const LI_AREA: Rule = rule("li.6", 56_100);

// Metal 1 contact
pub const MCON_SIZE: Rule = rule("ct.1", 170);
pub const MCON_SPACE: Rule = rule("ct.2", 190);
pub const LI_ENCLOSES_MCON: Rule = rule("ct.4", 0);

// Metal 1
pub const M1_WIDTH: Rule = rule("m1.1", 140);
pub const M1_SPACE: Rule = rule("m1.2", 140);
pub const M1_WIDE_SPACE: Rule = rule("m1.3ab", 280);
pub const M1_ENCLOSES_MCON: Rule = rule("m1.4", 30);
pub const M1_ENCLOSES_MCON_ONE_WAY: Rule = rule("m1.5", 60);
pub const M1_AREA: Rule = rule("m1.6", 83_000);

// Via 1
pub const VIA1_SIZE: Rule = rule("via.1a", 150);
pub const VIA1_SPACE: Rule = rule("via.2", 170);
pub const M1_ENCLOSES_VIA1: Rule = rule("via.4a", 55);
pub const M1_ENCLOSES_VIA1_ONE_WAY: Rule = rule("via.5a", 85);

// Metal 2
pub const M2_WIDTH: Rule = rule("m2.1", 140);
pub const M2_SPACE: Rule = rule("m2.2", 140);
pub const M2_WIDE_SPACE: Rule = rule("m2.3ab", 280);
pub const M2_ENCLOSES_VIA1: Rule = rule("m2.4", 55);
pub const M2_ENCLOSES_VIA1_ONE_WAY: Rule = rule("m2.5", 85);
pub const M2_AREA: Rule = rule("m2.6", 67_600);

// Via 2
pub const VIA2_SIZE: Rule = rule("via2.1a", 200);
pub const VIA2_SPACE: Rule = rule("via2.2", 200);
pub const M2_ENCLOSES_VIA2: Rule = rule("via2.4", 40);
pub const M2_ENCLOSES_VIA2_ONE_WAY: Rule = rule("via2.5", 85);

// Metal 3
pub const M3_WIDTH: Rule = rule("m3.1", 300);
pub const M3_SPACE: Rule = rule("m3.2", 300);
pub const M3_WIDE_SPACE: Rule = rule("m3.3cd", 400);
pub const M3_ENCLOSES_VIA2: Rule = rule("m3.4", 65);
pub const M3_AREA: Rule = rule("m3.6", 240_000);

// Via 3
pub const VIA3_SIZE: Rule = rule("via3.1", 200);
pub const VIA3_SPACE: Rule = rule("via3.2", 200);
pub const M3_ENCLOSES_VIA3: Rule = rule("via3.4", 60);
pub const M3_ENCLOSES_VIA3_ONE_WAY: Rule = rule("via3.5", 90);

// Metal 4
pub const M4_WIDTH: Rule = rule("m4.1", 300);
pub const M4_SPACE: Rule = rule("m4.2", 300);
pub const M4_WIDE_SPACE: Rule = rule("m4.5ab", 400);
pub const M4_ENCLOSES_VIA3: Rule = rule("m4.3", 65);
pub const M4_AREA: Rule = rule("m4.4a", 240_000);

/// Width above which the wide-metal spacings apply (m1.3ab, m2.3ab, m3.3cd, m4.5ab).
pub const WIDE_METAL: Rule = rule("m1.3ab", 3000);

// MiM capacitor
pub const CAPM_WIDTH: Rule = rule("capm.1", 1000);
pub const CAPM_SPACE: Rule = rule("capm.2a", 840);
pub const BOTTOM_PLATE_SPACE: Rule = rule("capm.2b", 1200);
pub const M3_ENCLOSES_CAPM: Rule = rule("capm.3", 140);
pub const CAPM_ENCLOSES_VIA3: Rule = rule("capm.4", 140);
pub const CAPM_VIA3_SPACE: Rule = rule("capm.5", 140);
pub const CAPM_M3_SPACE: Rule = rule("capm.11", 500);
/// Magic's full rules keep unrelated met3 1.34 um from a capm, where the KLayout deck asks 0.5 um.
pub const CAPM_UNRELATED_M3_SPACE: Rule = rule("capm.11", 1340);
/// Magic's via2 grown by its met2 enclosure (via2.4) and spaced 0.1 um from a capm.
pub const CAPM_VIA2_SPACE: Rule = rule("capm.8", 140);
// Precision resistor
pub const RPM_WIDTH: Rule = rule("rpm.1a", 1270);
pub const PRES_WIDTH_0P35: Rule = rule("rpm.1b", 350);
pub const PRES_WIDTH_0P69: Rule = rule("rpm.1c", 690);
pub const PRES_WIDTH_1P41: Rule = rule("rpm.1d", 1410);
pub const PRES_WIDTH_2P85: Rule = rule("rpm.1e", 2850);
pub const PRES_WIDTH_5P73: Rule = rule("rpm.1f", 5730);
pub const RPM_ENCLOSES_PRES: Rule = rule("rpm.3", 200);
pub const PSDM_ENCLOSES_PRES: Rule = rule("rpm.4", 110);
pub const NPC_ENCLOSES_PRES: Rule = rule("rpm.5", 95);
pub const PRES_DIFF_SPACE: Rule = rule("poly.9", 480);
pub const SLOT_WIDTH: Rule = rule("licon.1b", 190);
pub const SLOT_LENGTH: Rule = rule("licon.1c", 2000);
pub const SLOT_SPACE: Rule = rule("licon.2c", 510);
/// Contact head past the resistor body as Magic reads it, which counts the last 80 nm of the
/// poly.res marker as head.
pub const PRES_HEAD: Rule = rule("licon.1c + li.5", 2160);

// Wells of the matched row
pub const NWELL_WIDTH: Rule = rule("nwell.1", 840);
pub const NWELL_SPACE: Rule = rule("nwell.2a", 1270);
pub const NWELL_ENCLOSES_PDIFF: Rule = rule("difftap.8", 180);
pub const NDIFF_NWELL_SPACE: Rule = rule("difftap.9", 340);
pub const NWELL_ENCLOSES_NTAP: Rule = rule("difftap.10", 180);
pub const PTAP_NWELL_SPACE: Rule = rule("difftap.11", 130);
/// Farthest any diffusion may lie from a tap of the other type, LU.3 for p-diffusion alike.
pub const TAP_REACH: Rule = rule("LU.2", 15_000);

/// Every rule, for checks over the whole table.
pub const TABLE: &[Rule] = &[
    GRID,
    DIFF_WIDTH,
    GATE_WIDTH,
    DIFF_SPACE,
    POLY_WIDTH,
    POLY_SPACE,
    POLY_DIFF_SPACE,
    POLY_TAP_SPACE,
    DIFF_EXTENSION,
    POLY_ENDCAP,
    IMPLANT_WIDTH,
    IMPLANT_SPACE,
    IMPLANT_ENCLOSURE,
    NPC_WIDTH,
    NPC_GATE_SPACE,
    LICON_SIZE,
    LICON_SPACE,
    DIFF_LICON_NPC_SPACE,
    DIFF_ENCLOSES_LICON,
    DIFF_ENCLOSES_LICON_ONE_WAY,
    TAP_ENCLOSES_LICON_ONE_WAY,
    POLY_ENCLOSES_LICON,
    POLY_ENCLOSES_LICON_ONE_WAY,
    LICON_GATE_SPACE,
    POLY_LICON_DIFF_SPACE,
    NPC_ENCLOSES_POLY_LICON,
    LI_WIDTH,
    LI_SPACE,
    LI_ENCLOSES_LICON_ONE_WAY,
    LI_AREA,
    MCON_SIZE,
    MCON_SPACE,
    LI_ENCLOSES_MCON,
    M1_WIDTH,
    M1_SPACE,
    M1_WIDE_SPACE,
    M1_ENCLOSES_MCON,
    M1_ENCLOSES_MCON_ONE_WAY,
    M1_AREA,
    VIA1_SIZE,
    VIA1_SPACE,
    M1_ENCLOSES_VIA1,
    M1_ENCLOSES_VIA1_ONE_WAY,
    M2_WIDTH,
    M2_SPACE,
    M2_WIDE_SPACE,
    M2_ENCLOSES_VIA1,
    M2_ENCLOSES_VIA1_ONE_WAY,
    M2_AREA,
    VIA2_SIZE,
    VIA2_SPACE,
    M2_ENCLOSES_VIA2,
    M2_ENCLOSES_VIA2_ONE_WAY,
    M3_WIDTH,
    M3_SPACE,
    M3_WIDE_SPACE,
    M3_ENCLOSES_VIA2,
    M3_AREA,
    VIA3_SIZE,
    VIA3_SPACE,
    M3_ENCLOSES_VIA3,
    M3_ENCLOSES_VIA3_ONE_WAY,
    M4_WIDTH,
    M4_SPACE,
    M4_WIDE_SPACE,
    M4_ENCLOSES_VIA3,
    M4_AREA,
    WIDE_METAL,
    // MiM capacitor
    CAPM_WIDTH,
    CAPM_SPACE,
    BOTTOM_PLATE_SPACE,
    M3_ENCLOSES_CAPM,
    CAPM_ENCLOSES_VIA3,
    CAPM_VIA3_SPACE,
    CAPM_M3_SPACE,
    CAPM_UNRELATED_M3_SPACE,
    CAPM_VIA2_SPACE,
    // Precision resistor
    RPM_WIDTH,
    PRES_WIDTH_0P35,
    PRES_WIDTH_0P69,
    PRES_WIDTH_1P41,
    PRES_WIDTH_2P85,
    PRES_WIDTH_5P73,
    RPM_ENCLOSES_PRES,
    PSDM_ENCLOSES_PRES,
    NPC_ENCLOSES_PRES,
    PRES_DIFF_SPACE,
    SLOT_WIDTH,
    SLOT_LENGTH,
    SLOT_SPACE,
    PRES_HEAD,
    // Wells of the matched row
    NWELL_WIDTH,
    NWELL_SPACE,
    NWELL_ENCLOSES_PDIFF,
    NDIFF_NWELL_SPACE,
    NWELL_ENCLOSES_NTAP,
    PTAP_NWELL_SPACE,
    TAP_REACH,
];

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_are_on_grid() {
        println!(
            "checking {} rules against the {} nm grid",
            TABLE.len(),
            GRID.nm
        );
        for rule in TABLE {
            assert_eq!(rule.nm % GRID.nm, 0, "{} = {} nm", rule.name, rule.nm);
            assert!(rule.nm >= 0, "{}", rule.name);
        }
    }

    #[test]
    fn every_rule_is_named() {
        for rule in TABLE {
            assert!(rule.name.contains('.'), "{rule:?}");
        }
    }
}
