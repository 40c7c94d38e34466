//! evalflop: one command line for the library's build steps.
mod cells_cmd;
mod dominance_cmd;
mod lef_cmd;

fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let code = match args.first().map(String::as_str) {
        Some("cells") => cells_cmd::run(&args[1..]),
        Some("lef-check") => lef_cmd::check(&args[1..]),
        Some("rules") => etspc::cli_main(&args[1..]),
        Some("dominance") => dominance_cmd::run(&args[1..]),
        _ => {
            eprintln!("usage: evalflop <cells|lef-check|rules|dominance> ...\n  cells [--cdl-dir D] [--out BUILD] [--template T] [CELL...]\n  lef-check LEF GDS...\n  rules FILE [--top NAME] [--clock NET] [--format tsv|json]");
            2
        }
    };
    std::process::exit(code);
}

