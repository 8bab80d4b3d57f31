// Layout views

use crate::circuit::Cell;
use anyhow::{bail, Result};
use std::path::Path;

/// Draw every cell into build/gds.
pub fn emit_gds(_build: &Path, _cells: &[Cell]) -> Result<()> {
    bail!("levsize emit gds is not built yet")
}
