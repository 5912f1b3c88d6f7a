// Layout generators

pub mod contacts;
pub mod geometry;
pub mod layers;
pub mod mixer;
pub mod mosfet;
pub mod rules;

use gds21::GdsLibrary;

use crate::sizing::SwitchSize;

/// The eight mixer switches as a GDS library whose top structure is `iq_mixer`.
pub fn iq_mixer(size: &SwitchSize) -> GdsLibrary {
    mixer::draw(size).library.to_gds(mixer::TOP)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// The switch drawn before the sizer chose wider fingers
    pub(crate) const NOMINAL: SwitchSize = SwitchSize {
        finger_width_nm: 7000,
        length_nm: 150,
        fingers: 18,
    };

    fn bytes(library: &GdsLibrary) -> Vec<u8> {
        let mut out = Vec::new();
        library.write(&mut out).expect("GDS writes to memory");
        out
    }

    #[test]
    fn same_size_gives_same_bytes() {
        println!("drawing the mixer twice");
        assert_eq!(bytes(&iq_mixer(&NOMINAL)), bytes(&iq_mixer(&NOMINAL)));
    }

    #[test]
    fn library_has_units_and_top() {
        let library = iq_mixer(&NOMINAL);
        // A database unit of 1 nm, which is 1e-3 of the 1 um user unit
        assert_eq!((library.units.0, library.units.1), (1e-3, 1e-9));
        let names: Vec<&str> = library.structs.iter().map(|s| s.name.as_str()).collect();
        assert_eq!(names.last(), Some(&"iq_mixer"));
        let reread = GdsLibrary::from_bytes(&bytes(&library)).expect("the GDS reads back");
        assert_eq!(reread.structs.len(), library.structs.len());
    }
}
