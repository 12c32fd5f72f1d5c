// Region operations compared with KLayout

use std::io::Write;
use std::process::{Command, Stdio};

use geometry::{Rect, Region};

const SEEDS: [u64; 10] = [
    1,
    2,
    3,
    7,
    42,
    1234,
    99_991,
    0x5eed,
    0xdead_beef,
    0x0123_4567_89ab_cdef,
];
const RECTS_PER_SET: usize = 20;
const GRID: i64 = 10;

/// Sizing amounts for the first set. Both signs agree, since KLayout's anisotropic sizing
/// expects that.
const SIZINGS: [(i64, i64); 8] = [
    (10, 10),
    (5, 5),
    (25, 15),
    (0, 20),
    (-10, -10),
    (-5, -5),
    (-15, -25),
    (-20, 0),
];

/// Reads both sets, runs each requested operation in KLayout and prints the result as boxes.
const KLAYOUT_SCRIPT: &str = r#"
import sys

try:
    import klayout.db as db
except ImportError as error:
    sys.exit("cannot import klayout.db: %s" % error)

regions = {"a": db.Region(), "b": db.Region()}
requests = []
for number, line in enumerate(sys.stdin, 1):
    words = line.split()
    if not words:
        continue
    if words[0] in regions and len(words) == 5:
        regions[words[0]].insert(db.Box(*[int(word) for word in words[1:]]))
    elif words[0] == "op":
        requests.append(words[1:])
    else:
        sys.exit("input line %d not understood: %s" % (number, line.strip()))

a, b = regions["a"], regions["b"]

def run(request):
    name = request[0]
    if name == "union":
        return a | b
    if name == "intersection":
        return a & b
    if name == "a-b":
        return a - b
    if name == "b-a":
        return b - a
    if name == "xor":
        return a ^ b
    if name == "sized":
        return a.sized(int(request[1]), int(request[2]), 2)
    sys.exit("unknown operation: %s" % name)

for request in requests:
    result = run(request)
    print("result " + " ".join(request))
    for piece in result.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            sys.exit("piece is not a box: %s" % piece)
        box = piece.bbox()
        print("box %d %d %d %d" % (box.left, box.bottom, box.right, box.top))
    merged = result.merged(True, 0)
    print("outlines %d %d" % (merged.count(), sum(polygon.holes() for polygon in merged.each())))
    print("end")
"#;

/// A small xorshift generator so that the sets repeat from a fixed seed.
struct Xorshift(u64);

impl Xorshift {
    fn below(&mut self, limit: i64) -> i64 {
        self.0 ^= self.0 << 13;
        self.0 ^= self.0 >> 7;
        self.0 ^= self.0 << 17;
        (self.0 % limit as u64) as i64
    }
}

/// Rectangles on a coarse grid, so that touching and overlapping are common.
fn random_rects(random: &mut Xorshift) -> Vec<Rect> {
    (0..RECTS_PER_SET)
        .map(|_| {
            let x = random.below(30) * GRID;
            let y = random.below(30) * GRID;
            let width = (1 + random.below(8)) * GRID;
            let height = (1 + random.below(8)) * GRID;
            Rect::new(x, y, x + width, y + height)
        })
        .collect()
}

/// One operation as KLayout computed it.
struct Answer {
    request: String,
    rects: Vec<Rect>,
    outer_outlines: usize,
    holes: usize,
}

fn requests() -> Vec<String> {
    let mut requests: Vec<String> = ["union", "intersection", "a-b", "b-a", "xor"]
        .iter()
        .map(|name| name.to_string())
        .collect();
    requests.extend(SIZINGS.iter().map(|(dx, dy)| format!("sized {dx} {dy}")));
    requests
}

fn core_result(request: &str, a: &Region, b: &Region) -> Region {
    let words: Vec<&str> = request.split_whitespace().collect();
    match words[0] {
        "union" => a.union(b),
        "intersection" => a.intersection(b),
        "a-b" => a.difference(b),
        "b-a" => b.difference(a),
        "xor" => a.xor(b),
        "sized" => a.sized(words[1].parse().unwrap(), words[2].parse().unwrap()),
        other => panic!("unknown operation {other}"),
    }
}

fn run_klayout(first: &[Rect], second: &[Rect], requests: &[String]) -> Vec<Answer> {
    let python = std::env::var("PYTHON_EXE").unwrap_or_else(|_| {
        panic!("PYTHON_EXE is not set; it must name a Python interpreter with the klayout module")
    });

    // Write both sets and the requests
    let mut input = String::new();
    for (name, rects) in [("a", first), ("b", second)] {
        for r in rects {
            input.push_str(&format!(
                "{name} {} {} {} {}\n",
                r.left, r.bottom, r.right, r.top
            ));
        }
    }
    for request in requests {
        input.push_str(&format!("op {request}\n"));
    }

    let mut child = Command::new(&python)
        .arg("-c")
        .arg(KLAYOUT_SCRIPT)
        .stdin(Stdio::piped())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap_or_else(|error| panic!("cannot start PYTHON_EXE={python}: {error}"));
    child
        .stdin
        .take()
        .expect("child stdin is piped")
        .write_all(input.as_bytes())
        .expect("cannot write the rectangles to KLayout");
    let output = child
        .wait_with_output()
        .expect("cannot read KLayout's answer");
    assert!(
        output.status.success(),
        "KLayout run through PYTHON_EXE={python} failed ({}): {}",
        output.status,
        String::from_utf8_lossy(&output.stderr).trim()
    );

    let answers = parse_answers(&String::from_utf8_lossy(&output.stdout));
    let answered: Vec<&str> = answers
        .iter()
        .map(|answer| answer.request.as_str())
        .collect();
    assert_eq!(
        answered, requests,
        "KLayout did not answer every request in order"
    );
    answers
}

fn parse_answers(text: &str) -> Vec<Answer> {
    let mut answers = Vec::new();
    let mut current: Option<Answer> = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let number = |index: usize| -> i64 {
            words
                .get(index)
                .and_then(|word| word.parse().ok())
                .unwrap_or_else(|| panic!("bad KLayout line: {line}"))
        };
        match words.first().copied() {
            Some("result") => {
                assert!(
                    current.is_none(),
                    "KLayout result not closed before: {line}"
                );
                current = Some(Answer {
                    request: words[1..].join(" "),
                    rects: Vec::new(),
                    outer_outlines: 0,
                    holes: 0,
                });
            }
            Some("box") => {
                let answer = current
                    .as_mut()
                    .unwrap_or_else(|| panic!("box outside a result: {line}"));
                answer
                    .rects
                    .push(Rect::new(number(1), number(2), number(3), number(4)));
            }
            Some("outlines") => {
                let answer = current
                    .as_mut()
                    .unwrap_or_else(|| panic!("outlines outside a result: {line}"));
                answer.outer_outlines = number(1) as usize;
                answer.holes = number(2) as usize;
            }
            Some("end") => answers.push(
                current
                    .take()
                    .unwrap_or_else(|| panic!("end outside a result")),
            ),
            _ => panic!("KLayout printed a line that is not understood: {line}"),
        }
    }
    assert!(current.is_none(), "KLayout output ended inside a result");
    answers
}

#[test]
fn regions_match_klayout() {
    let requests = requests();
    let mut misses = Vec::new();
    let mut compared = 0;
    for seed in SEEDS {
        let mut random = Xorshift(seed);
        let first = random_rects(&mut random);
        let second = random_rects(&mut random);
        let a = Region::from_rects(first.iter().copied());
        let b = Region::from_rects(second.iter().copied());

        for answer in run_klayout(&first, &second, &requests) {
            let ours = core_result(&answer.request, &a, &b);
            let theirs = Region::from_rects(answer.rects.iter().copied());
            compared += 1;
            if ours != theirs {
                let extra = ours.difference(&theirs).rects();
                let missing = theirs.difference(&ours).rects();
                misses.push(format!(
                    "seed {seed}, {}: core has extra {extra:?} and lacks {missing:?}",
                    answer.request
                ));
                continue;
            }

            // Compare the outline counts with KLayout's minimum-coherence merge
            let outlines = ours.polygons();
            let outer = outlines
                .iter()
                .filter(|outline| outline.is_counter_clockwise())
                .count();
            let holes = outlines.len() - outer;
            if (outer, holes) != (answer.outer_outlines, answer.holes) {
                misses.push(format!(
                    "seed {seed}, {}: core has {outer} outlines and {holes} holes, KLayout {} and {}",
                    answer.request, answer.outer_outlines, answer.holes
                ));
            }
        }
        println!("seed {seed}: {} operations compared", requests.len());
    }
    assert_eq!(compared, SEEDS.len() * requests.len());
    assert!(
        misses.is_empty(),
        "{} of {compared} results differ from KLayout:\n{}",
        misses.len(),
        misses.join("\n")
    );
}
