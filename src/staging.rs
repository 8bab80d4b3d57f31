// Whole-or-nothing output folders

use anyhow::{Context, Result};
use std::path::{Path, PathBuf};

/// A temporary folder beside `target` that replaces it only when `commit` is called.
pub struct Staging {
    temporary: PathBuf,
    target: PathBuf,
    done: bool,
}

impl Staging {
    pub fn new(target: &Path) -> Result<Self> {
        let parent = target.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
        std::fs::create_dir_all(parent).with_context(|| format!("{}: cannot be made", parent.display()))?;
        let name = target.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_else(|| "out".into());
        let temporary = parent.join(format!(".{name}.partial.{}", std::process::id()));
        if temporary.exists() {
            std::fs::remove_dir_all(&temporary)?;
        }
        std::fs::create_dir_all(&temporary).with_context(|| format!("{}: cannot be made", temporary.display()))?;
        Ok(Self { temporary, target: target.to_path_buf(), done: false })
    }

    pub fn path(&self) -> &Path {
        &self.temporary
    }

    /// Swap the finished folder in for the old one.
    pub fn commit(mut self) -> Result<()> {
        if self.target.exists() {
            std::fs::remove_dir_all(&self.target).with_context(|| format!("{}: cannot be replaced", self.target.display()))?;
        }
        std::fs::rename(&self.temporary, &self.target)
            .with_context(|| format!("{}: cannot be renamed to {}", self.temporary.display(), self.target.display()))?;
        self.done = true;
        Ok(())
    }
}

impl Drop for Staging {
    fn drop(&mut self) {
        if !self.done {
            let _ = std::fs::remove_dir_all(&self.temporary);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn failed_step_leaves_old_folder() {
        let root = std::env::temp_dir().join(format!("levsize-staging-{}", std::process::id()));
        let target = root.join("spice");
        std::fs::create_dir_all(&target).unwrap();
        std::fs::write(target.join("old.sp"), "old").unwrap();
        {
            let staging = Staging::new(&target).unwrap();
            std::fs::write(staging.path().join("new.sp"), "new").unwrap();
        }
        assert!(target.join("old.sp").exists());
        assert!(!target.join("new.sp").exists());

        let staging = Staging::new(&target).unwrap();
        std::fs::write(staging.path().join("new.sp"), "new").unwrap();
        staging.commit().unwrap();
        assert!(target.join("new.sp").exists() && !target.join("old.sp").exists());
        std::fs::remove_dir_all(&root).unwrap();
    }
}
