// Atomic file writes

use std::path::Path;
use std::sync::atomic::{AtomicU64, Ordering};

use anyhow::{Context, Result};

/// Writes a file under a temporary name beside it and renames it into place, so
/// a reader (or a process that has the old file mapped) never sees a partial file.
pub fn write_atomically(target: &Path, bytes: &[u8]) -> Result<()> {
    static SERIAL: AtomicU64 = AtomicU64::new(0);
    let name = target.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let temporary = target.with_file_name(format!(
        ".{name}.{}.{}.tmp",
        std::process::id(),
        SERIAL.fetch_add(1, Ordering::Relaxed)
    ));
    std::fs::write(&temporary, bytes).with_context(|| format!("cannot write {}", temporary.display()))?;
    std::fs::rename(&temporary, target)
        .with_context(|| format!("cannot rename {} to {}", temporary.display(), target.display()))
}

#[cfg(test)]
mod tests {
    #[test]
    fn replaces_whole_file() {
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("out.txt");
        super::write_atomically(&path, b"first").unwrap();
        super::write_atomically(&path, b"second").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "second");
        assert_eq!(std::fs::read_dir(folder.path()).unwrap().count(), 1);
        assert!(super::write_atomically(&folder.path().join("missing/out.txt"), b"x").is_err());
    }
}
