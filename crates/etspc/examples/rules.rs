//! Stand-in for `evalflop rules` until the CLI wires the subcommand: `cargo run -p evalflop-etspc --example rules -- FILE`.
fn main() {
    let args: Vec<String> = std::env::args().skip(1).collect();
    std::process::exit(etspc::cli_main(&args));
}
