fn main() {
    eprintln!("evalflop: no subcommand yet");
    std::process::exit(2);
}
