// sky130A layers

/// Drawn layers, numbered as in the kit's sky130A.map and Magic's sky130A.tech.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Npc,
    Nsdm,
    Psdm,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,

    // MiM capacitor
    Capm,
    // Precision resistor
    PolyRes,
    Rpm,
}

/// GDS purpose of pin shapes on a routing layer.
pub const PIN_PURPOSE: i16 = 16;

/// GDS purpose of net labels on a routing layer, the one Magic reads as text.
pub const LABEL_PURPOSE: i16 = 5;

impl Layer {
    pub const ALL: [Layer; 22] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Npc,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Via4,
        Layer::Met5,
        Layer::Capm,
        // Precision resistor
        Layer::PolyRes,
        Layer::Rpm,
    ];

    /// GDS layer and datatype of drawn shapes.
    pub const fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Npc => (95, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Capm => (89, 44),
            // Precision resistor
            Layer::PolyRes => (66, 13),
            Layer::Rpm => (86, 20),
        }
    }

    /// The kit's name of the layer.
    pub const fn name(self) -> &'static str {
        match self {
            Layer::Nwell => "nwell",
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Npc => "npc",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Licon => "licon1",
            Layer::Li => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via1 => "via",
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Via4 => "via4",
            Layer::Met5 => "met5",
            Layer::Capm => "capm",
            // Precision resistor
            Layer::PolyRes => "poly.res",
            Layer::Rpm => "rpm",
        }
    }

    /// Whether the layer carries wires that can hold a port label.
    pub const fn is_routing(self) -> bool {
        matches!(
            self,
            Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Met5
        )
    }

    pub const fn is_cut(self) -> bool {
        matches!(
            self,
            Layer::Licon | Layer::Mcon | Layer::Via1 | Layer::Via2 | Layer::Via3 | Layer::Via4
        )
    }

    /// GDS layer and datatype of pin shapes, for routing layers only.
    pub const fn pin(self) -> Option<(i16, i16)> {
        if self.is_routing() {
            Some((self.gds().0, PIN_PURPOSE))
        } else {
            None
        }
    }

    /// GDS layer and texttype of net labels, for routing layers only.
    pub const fn label(self) -> Option<(i16, i16)> {
        if self.is_routing() {
            Some((self.gds().0, LABEL_PURPOSE))
        } else {
            None
        }
    }

    /// The routing layer above a routing layer.
    pub const fn above(self) -> Option<Layer> {
        match self {
            Layer::Li => Some(Layer::Met1),
            Layer::Met1 => Some(Layer::Met2),
            Layer::Met2 => Some(Layer::Met3),
            Layer::Met3 => Some(Layer::Met4),
            Layer::Met4 => Some(Layer::Met5),
            _ => None,
        }
    }

    /// The cut that joins a routing layer to the one above it.
    pub const fn cut_above(self) -> Option<Layer> {
        match self {
            Layer::Li => Some(Layer::Mcon),
            Layer::Met1 => Some(Layer::Via1),
            Layer::Met2 => Some(Layer::Via2),
            Layer::Met3 => Some(Layer::Via3),
            Layer::Met4 => Some(Layer::Via4),
            _ => None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_unique() {
        println!("checking {} layers", Layer::ALL.len());
        let mut seen = std::collections::HashSet::new();
        for layer in Layer::ALL {
            assert!(
                seen.insert(layer.gds()),
                "{} repeats {:?}",
                layer.name(),
                layer.gds()
            );
        }
    }

    #[test]
    fn routing_layers_have_pins_and_labels() {
        for layer in Layer::ALL {
            assert_eq!(
                layer.is_routing(),
                layer.pin().is_some(),
                "{}",
                layer.name()
            );
            assert_eq!(
                layer.is_routing(),
                layer.label().is_some(),
                "{}",
                layer.name()
            );
        }
        assert_eq!(Layer::Met2.label(), Some((69, 5)));
        assert_eq!(Layer::Met2.pin(), Some((69, 16)));
    }
}
