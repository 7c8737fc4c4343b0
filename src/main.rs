// ucslew command line

fn main() {}
