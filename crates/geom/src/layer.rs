use crate::Nm;

/// A process layer as the kit names it, with its GDS stream numbers.
#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer {
    pub name: String,
    pub gds_layer: i16,
    pub gds_datatype: i16,
}

impl Layer {
    pub fn new(name: &str, gds_layer: i16, gds_datatype: i16) -> Self {
        Layer { name: name.to_string(), gds_layer, gds_datatype }
    }
    pub fn key(&self) -> (i16, i16) {
        (self.gds_layer, self.gds_datatype)
    }
}

/// A design-rule value: the kit's rule name (e.g. "M1_b") and its value in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: String,
    pub value: Nm,
}
