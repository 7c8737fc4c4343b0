// Result cache: deck hash to measured values

use std::collections::{BTreeMap, HashMap};
use std::io::Read;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, OnceLock};

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use sha2::{Digest, Sha256};

/// SHA-256 of a file's bytes, read once per process and path.
pub fn file_digest(path: &Path) -> Result<String> {
    static DIGESTS: OnceLock<Mutex<HashMap<PathBuf, String>>> = OnceLock::new();
    let digests = DIGESTS.get_or_init(Default::default);
    if let Some(digest) = digests
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
        .get(path)
    {
        return Ok(digest.clone());
    }
    // Hash outside the lock; two threads may hash the same file once each
    let mut file =
        std::fs::File::open(path).with_context(|| format!("cannot read {}", path.display()))?;
    let mut hasher = Sha256::new();
    let mut buffer = vec![0u8; 1 << 16];
    loop {
        let count = file
            .read(&mut buffer)
            .with_context(|| format!("cannot read {}", path.display()))?;
        if count == 0 {
            break;
        }
        hasher.update(&buffer[..count]);
    }
    let digest = crate::digest::hex(&hasher.finalize());
    digests
        .lock()
        .unwrap_or_else(|poisoned| poisoned.into_inner())
        .insert(path.to_path_buf(), digest.clone());
    Ok(digest)
}

/// Stored form of one entry. Values are kept as text in Rust's shortest
/// round-trip form, so a value read back is the same f64.
#[derive(Debug, Serialize, Deserialize)]
struct Entry {
    hash: String,
    values: BTreeMap<String, String>,
    measures: Vec<String>,
    deck: String,
}

/// The cache folder.
#[derive(Debug, Clone)]
pub struct Cache {
    folder: PathBuf,
}

/// Reject anything that is not a SHA-256 in hex, so a hash never names a path.
fn check_hash(hash: &str) -> Result<()> {
    if hash.len() != 64 || !hash.bytes().all(|byte| byte.is_ascii_hexdigit()) {
        bail!("{hash:?} is not a deck hash (64 hex digits)");
    }
    Ok(())
}

impl Cache {
    /// Open (and create) a cache folder.
    pub fn open(folder: impl Into<PathBuf>) -> Result<Cache> {
        let folder = folder.into();
        std::fs::create_dir_all(&folder)
            .with_context(|| format!("cannot create cache folder {}", folder.display()))?;
        Ok(Cache { folder })
    }

    pub fn folder(&self) -> &Path {
        &self.folder
    }

    /// File of one entry.
    pub fn path(&self, hash: &str) -> PathBuf {
        self.folder.join(format!("{hash}.json"))
    }

    /// Values of an entry, or `None` on a miss: no file, a file that does not
    /// parse, another deck or measure list, or a measure without a finite value.
    pub fn get(
        &self,
        hash: &str,
        deck: &str,
        measures: &[String],
        names: &[String],
    ) -> Option<BTreeMap<String, f64>> {
        check_hash(hash).ok()?;
        let text = std::fs::read_to_string(self.path(hash)).ok()?;
        let entry: Entry = serde_json::from_str(&text).ok()?;
        if entry.hash != hash || entry.deck != deck || entry.measures != measures {
            return None;
        }
        let mut values = BTreeMap::new();
        for name in names {
            let value: f64 = entry.values.get(name)?.parse().ok()?;
            if !value.is_finite() {
                return None;
            }
            values.insert(name.clone(), value);
        }
        Some(values)
    }

    /// Store an entry: written to a temporary name in the folder, then renamed.
    pub fn put(
        &self,
        hash: &str,
        deck: &str,
        measures: &[String],
        values: &BTreeMap<String, f64>,
    ) -> Result<()> {
        check_hash(hash)?;
        if let Some((name, value)) = values.iter().find(|(_, value)| !value.is_finite()) {
            bail!("deck {hash}: value {name} = {value} is not finite and is not cached");
        }
        let entry = Entry {
            hash: hash.to_string(),
            values: values
                .iter()
                .map(|(name, value)| (name.clone(), super::format_value(*value)))
                .collect(),
            measures: measures.to_vec(),
            deck: deck.to_string(),
        };
        let text = serde_json::to_string_pretty(&entry).context("cannot encode cache entry")?;
        crate::files::write_atomically(&self.path(hash), text.as_bytes())
    }

    /// The expanded deck and measures behind a hash, as a deck with `.meas` lines.
    pub fn deck(&self, hash: &str) -> Result<String> {
        check_hash(hash)?;
        let path = self.path(hash);
        let text = std::fs::read_to_string(&path)
            .with_context(|| format!("no cache entry for deck {hash} ({})", path.display()))?;
        let entry: Entry = serde_json::from_str(&text)
            .with_context(|| format!("{}: not a cache entry", path.display()))?;
        super::batch::deck_with_measures(&entry.deck, &entry.measures)
            .with_context(|| format!("{}: stored deck", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const HASH: &str = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef";

    fn sample() -> (String, Vec<String>, Vec<String>, BTreeMap<String, f64>) {
        let deck = "title\nv1 a 0 1\nr1 a 0 1k\n.tran 1p 1n\n.end\n".to_string();
        let measures = vec!["tran q integ i(v1) from=0 to=1n".to_string()];
        let names = vec!["q".to_string()];
        let values = BTreeMap::from([("q".to_string(), -1.0000000000000002e-12)]);
        (deck, measures, names, values)
    }

    #[test]
    fn entry_round_trips_exactly() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::open(folder.path()).unwrap();
        let (deck, measures, names, values) = sample();
        assert!(cache.get(HASH, &deck, &measures, &names).is_none());
        cache.put(HASH, &deck, &measures, &values).unwrap();
        assert_eq!(cache.get(HASH, &deck, &measures, &names), Some(values));
        let shown = cache.deck(HASH).unwrap();
        assert!(
            shown.contains(".meas tran q integ i(v1) from=0 to=1n\n.end"),
            "{shown}"
        );
        // No temporary file stays behind
        let files: Vec<_> = std::fs::read_dir(folder.path()).unwrap().collect();
        assert_eq!(files.len(), 1);
    }

    #[test]
    fn garbled_or_partial_entry_is_a_miss() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::open(folder.path()).unwrap();
        let (deck, measures, names, values) = sample();
        std::fs::write(cache.path(HASH), "{\"hash\": \"0123").unwrap();
        assert!(cache.get(HASH, &deck, &measures, &names).is_none());
        assert!(cache.deck(HASH).is_err());
        cache.put(HASH, &deck, &measures, &values).unwrap();
        // A value name the entry lacks
        let more = vec!["q".to_string(), "t".to_string()];
        assert!(cache.get(HASH, &deck, &measures, &more).is_none());
        // A value that is not a number
        let text = std::fs::read_to_string(cache.path(HASH)).unwrap();
        std::fs::write(
            cache.path(HASH),
            text.replace("-1.0000000000000002e-12", "oops"),
        )
        .unwrap();
        assert!(cache.get(HASH, &deck, &measures, &names).is_none());
        // Another deck under the same hash
        cache.put(HASH, &deck, &measures, &values).unwrap();
        assert!(
            cache
                .get(HASH, "other\n.end\n", &measures, &names)
                .is_none()
        );
    }

    #[test]
    fn bad_hash_and_non_finite_value_are_refused() {
        let folder = tempfile::tempdir().unwrap();
        let cache = Cache::open(folder.path()).unwrap();
        let (deck, measures, _, _) = sample();
        assert!(cache.deck("../etc/passwd").is_err());
        let error = cache.deck(HASH).unwrap_err();
        assert!(format!("{error:#}").contains(HASH));
        let values = BTreeMap::from([("q".to_string(), f64::NAN)]);
        assert!(cache.put(HASH, &deck, &measures, &values).is_err());
        assert!(!cache.path(HASH).exists());
    }

    #[test]
    fn file_digest_names_a_missing_file() {
        let error = file_digest(Path::new("/nonexistent/nokit/model.pm")).unwrap_err();
        assert!(format!("{error:#}").contains("/nonexistent/nokit/model.pm"));
    }
}
