// libngspice interface: sharedspice.h declarations and loader

use std::ffi::{CStr, CString, c_char, c_int, c_short, c_void};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

/// `NG_BOOL`: C `bool` at the interface.
pub type NgBool = bool;

/// `ngcomplex_t`
#[repr(C)]
#[derive(Debug, Clone, Copy)]
pub struct NgComplex {
    pub real: f64,
    pub imaginary: f64,
}

/// `vector_info`: a view into one of ngspice's vectors.
#[repr(C)]
#[derive(Debug)]
pub struct VectorInfo {
    pub name: *mut c_char,
    pub kind: c_int,
    pub flags: c_short,
    pub real_data: *mut f64,
    pub complex_data: *mut NgComplex,
    pub length: c_int,
}

/// `vecvalues`: one vector's value at the latest accepted point.
#[repr(C)]
#[derive(Debug)]
pub struct VecValues {
    pub name: *mut c_char,
    pub real: f64,
    pub imaginary: f64,
    pub is_scale: NgBool,
    pub is_complex: NgBool,
}

/// `vecvaluesall`: all vectors at the latest accepted point.
#[repr(C)]
#[derive(Debug)]
pub struct VecValuesAll {
    pub count: c_int,
    pub index: c_int,
    pub values: *mut *mut VecValues,
}

/// `vecinfo`: one vector of a plot about to run.
#[repr(C)]
#[derive(Debug)]
pub struct VecInfo {
    pub number: c_int,
    pub name: *mut c_char,
    pub is_real: NgBool,
    pub vector: *mut c_void,
    pub scale: *mut c_void,
}

/// `vecinfoall`: the plot about to run.
#[repr(C)]
#[derive(Debug)]
pub struct VecInfoAll {
    pub name: *mut c_char,
    pub title: *mut c_char,
    pub date: *mut c_char,
    pub kind: *mut c_char,
    pub count: c_int,
    pub vectors: *mut *mut VecInfo,
}

// Callback types
pub type SendChar = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type SendStat = unsafe extern "C" fn(*mut c_char, c_int, *mut c_void) -> c_int;
pub type ControlledExit = unsafe extern "C" fn(c_int, NgBool, NgBool, c_int, *mut c_void) -> c_int;
pub type SendData = unsafe extern "C" fn(*mut VecValuesAll, c_int, c_int, *mut c_void) -> c_int;
pub type SendInitData = unsafe extern "C" fn(*mut VecInfoAll, c_int, *mut c_void) -> c_int;
pub type BGThreadRunning = unsafe extern "C" fn(NgBool, c_int, *mut c_void) -> c_int;

// Exported functions
type InitFunction = unsafe extern "C" fn(
    Option<SendChar>,
    Option<SendStat>,
    Option<ControlledExit>,
    Option<SendData>,
    Option<SendInitData>,
    Option<BGThreadRunning>,
    *mut c_void,
) -> c_int;
type CommandFunction = unsafe extern "C" fn(*mut c_char) -> c_int;
type CircuitFunction = unsafe extern "C" fn(*mut *mut c_char) -> c_int;
type VectorInfoFunction = unsafe extern "C" fn(*mut c_char) -> *mut VectorInfo;
type CurrentPlotFunction = unsafe extern "C" fn() -> *mut c_char;
type RunningFunction = unsafe extern "C" fn() -> NgBool;

/// The callbacks handed to `ngSpice_Init`, with the user data they receive.
pub struct Callbacks {
    pub send_char: SendChar,
    pub send_stat: SendStat,
    pub controlled_exit: ControlledExit,
    pub send_data: SendData,
    pub send_init_data: SendInitData,
    pub background_running: BGThreadRunning,
    pub user_data: *mut c_void,
}

/// One loaded copy of libngspice with its resolved entry points.
///
/// Dropping a `Library` does not unload it: a copy is unloaded only by
/// [`Library::close`], since a simulator thread may still be inside it.
pub struct Library {
    handle: *mut c_void,
    path: PathBuf,
    init: InitFunction,
    command: CommandFunction,
    circuit: CircuitFunction,
    vector_info: VectorInfoFunction,
    current_plot: CurrentPlotFunction,
    running: RunningFunction,
}

// The handle is used by one worker thread at a time; ngspice's own
// background thread only calls back through the callbacks.
unsafe impl Send for Library {}

/// Text of the last dlopen/dlsym failure.
fn dl_error() -> String {
    // SAFETY: dlerror returns a thread-local string or null
    let text = unsafe { libc::dlerror() };
    if text.is_null() {
        "unknown dynamic loader error".to_string()
    } else {
        unsafe { CStr::from_ptr(text) }
            .to_string_lossy()
            .into_owned()
    }
}

/// Resolve one symbol as a function pointer of type `F`.
unsafe fn symbol<F: Copy>(handle: *mut c_void, path: &Path, name: &str) -> Result<F> {
    let cname = CString::new(name).expect("symbol name without NUL");
    let address = unsafe { libc::dlsym(handle, cname.as_ptr()) };
    if address.is_null() {
        bail!(
            "{}: symbol {} not found: {}",
            path.display(),
            name,
            dl_error()
        );
    }
    debug_assert_eq!(std::mem::size_of::<F>(), std::mem::size_of::<*mut c_void>());
    // SAFETY: F is a function pointer type of the symbol's declared signature
    Ok(unsafe { std::mem::transmute_copy::<*mut c_void, F>(&address) })
}

impl Library {
    /// Load a copy of libngspice with `RTLD_NOW | RTLD_LOCAL`.
    ///
    /// # Safety
    /// The file must be a libngspice of the sharedspice.h interface above. Loading
    /// a path that this process has already loaded returns the same copy.
    pub unsafe fn open(path: &Path) -> Result<Library> {
        let cpath = CString::new(path.as_os_str().as_encoded_bytes())
            .with_context(|| format!("library path {} holds a NUL byte", path.display()))?;
        let handle = unsafe { libc::dlopen(cpath.as_ptr(), libc::RTLD_NOW | libc::RTLD_LOCAL) };
        if handle.is_null() {
            bail!("cannot load {}: {}", path.display(), dl_error());
        }
        let resolve = || -> Result<Library> {
            unsafe {
                Ok(Library {
                    handle,
                    path: path.to_path_buf(),
                    init: symbol(handle, path, "ngSpice_Init")?,
                    command: symbol(handle, path, "ngSpice_Command")?,
                    circuit: symbol(handle, path, "ngSpice_Circ")?,
                    vector_info: symbol(handle, path, "ngGet_Vec_Info")?,
                    current_plot: symbol(handle, path, "ngSpice_CurPlot")?,
                    running: symbol(handle, path, "ngSpice_running")?,
                })
            }
        };
        match resolve() {
            Ok(library) => Ok(library),
            Err(error) => {
                unsafe { libc::dlclose(handle) };
                Err(error)
            }
        }
    }

    /// The file this copy was loaded from.
    pub fn path(&self) -> &Path {
        &self.path
    }

    /// Call `ngSpice_Init`.
    ///
    /// ngspice reads `.spiceinit` from the working directory, else from the home
    /// folder, during this call. (ngSpice_nospiceinit, which should prevent that,
    /// crashed ngspice 45 when called before ngSpice_Init.)
    ///
    /// # Safety
    /// `callbacks.user_data` must stay valid for every callback this copy makes,
    /// for as long as the copy stays loaded.
    pub unsafe fn init(&self, callbacks: &Callbacks) -> i32 {
        unsafe {
            (self.init)(
                Some(callbacks.send_char),
                Some(callbacks.send_stat),
                Some(callbacks.controlled_exit),
                Some(callbacks.send_data),
                Some(callbacks.send_init_data),
                Some(callbacks.background_running),
                callbacks.user_data,
            )
        }
    }

    /// Send one command line; returns ngspice's status (0 = accepted).
    pub fn command(&self, text: &str) -> Result<i32> {
        let line =
            CString::new(text).with_context(|| format!("command {text:?} holds a NUL byte"))?;
        // ngspice copies the command before it returns
        Ok(unsafe { (self.command)(line.as_ptr() as *mut c_char) })
    }

    /// Send a circuit, one line per entry (the last line should be `.end`).
    pub fn circuit(&self, lines: &[&str]) -> Result<i32> {
        let owned = lines
            .iter()
            .enumerate()
            .map(|(index, line)| {
                CString::new(*line)
                    .with_context(|| format!("circuit line {} holds a NUL byte", index + 1))
            })
            .collect::<Result<Vec<_>>>()?;
        let mut pointers: Vec<*mut c_char> = owned
            .iter()
            .map(|line| line.as_ptr() as *mut c_char)
            .collect();
        pointers.push(std::ptr::null_mut());
        // ngspice copies every line before it returns
        Ok(unsafe { (self.circuit)(pointers.as_mut_ptr()) })
    }

    /// Real values of a vector, or `None` when ngspice has no such vector.
    pub fn vector(&self, name: &str) -> Result<Option<Vec<f64>>> {
        let cname =
            CString::new(name).with_context(|| format!("vector {name:?} holds a NUL byte"))?;
        let info = unsafe { (self.vector_info)(cname.as_ptr() as *mut c_char) };
        if info.is_null() {
            return Ok(None);
        }
        // SAFETY: ngspice returns its own struct, valid until the next call
        let info = unsafe { &*info };
        if info.real_data.is_null() || info.length < 0 {
            return Ok(None);
        }
        let values = unsafe { std::slice::from_raw_parts(info.real_data, info.length as usize) };
        Ok(Some(values.to_vec()))
    }

    /// Type name of the current plot (for example `tran1`).
    pub fn current_plot(&self) -> Option<String> {
        let name = unsafe { (self.current_plot)() };
        if name.is_null() {
            None
        } else {
            Some(
                unsafe { CStr::from_ptr(name) }
                    .to_string_lossy()
                    .into_owned(),
            )
        }
    }

    /// True while ngspice's background thread runs.
    pub fn running(&self) -> bool {
        unsafe { (self.running)() }
    }

    /// Unload the copy.
    ///
    /// # Safety
    /// No ngspice thread of this copy may still run, and no callback may follow.
    pub unsafe fn close(self) {
        unsafe { libc::dlclose(self.handle) };
    }
}
