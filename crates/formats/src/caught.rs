// Panics of the readers, caught quietly

use std::cell::Cell;
use std::panic::{self, UnwindSafe};
use std::sync::Once;

thread_local! {
    static CATCHING: Cell<bool> = const { Cell::new(false) };
}

static QUIET_HOOK: Once = Once::new();

/// Runs a reader and catches its panic, which the panic hook does not report.
///
/// The hook is replaced once, by one that passes every panic to the hook it replaced unless the
/// panicking thread is inside this call. A swap of hooks around each call would race with
/// readers on other threads, and with their panics.
pub(crate) fn catch_quietly<T>(read: impl FnOnce() -> T + UnwindSafe) -> std::thread::Result<T> {
    QUIET_HOOK.call_once(|| {
        let previous = panic::take_hook();
        panic::set_hook(Box::new(move |info| {
            if !CATCHING.with(Cell::get) {
                previous(info);
            }
        }));
    });
    let outer = CATCHING.with(|catching| catching.replace(true));
    let result = panic::catch_unwind(read);
    CATCHING.with(|catching| catching.set(outer));
    result
}
