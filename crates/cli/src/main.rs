//! evalflop: one command line for the library's build steps.
mod cells_cmd;

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let code = match args.first().map(String::as_str) {
        Some("cells") => cells_cmd::run(&args[1..]),
        Some("rules") => rules_cmd(&args[1..]),
        _ => {
            eprintln!("usage: evalflop <cells|rules> ...\n  cells [--cdl-dir D] [--out BUILD] [--template T] [CELL...]\n  rules FILE [--top NAME] [--clock NET] [--format tsv|json]");
            2
        }
    };
    std::process::exit(code);
}

/// The rule checker's entry point, once the etspc crate exposes it.
fn rules_cmd(args: &[String]) -> i32 {
    let _ = args;
    eprintln!("evalflop rules: not wired yet");
    2
}
