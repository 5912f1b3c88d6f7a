// Sizing specification

/// One mixer switch, drawn as `fingers` parallel gates of `finger_width_nm`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct SwitchSize {
    pub finger_width_nm: i64,
    pub length_nm: i64,
    pub fingers: u32,
}

impl SwitchSize {
    pub fn total_width_nm(&self) -> i64 {
        self.finger_width_nm * i64::from(self.fingers)
    }
}
