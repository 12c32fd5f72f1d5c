// Waveform measurements

use std::fmt;

/// Share of the swing at which the output counts as settled at the end of its window.
pub const SETTLED_SHARE: f64 = 0.01;

/// wrdata prints nine digits, so the last time may fall a rounding error short of the stop time.
pub const END_TOLERANCE: f64 = 1e-7;

/// Fewest simulated time points inside an output's 20 % to 80 % edge, so that its transition is not interpolated
/// across a few samples.
pub const EDGE_SAMPLES: usize = 10;

#[derive(Clone, Debug, PartialEq)]
pub struct MeasureError(pub String);

impl fmt::Display for MeasureError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        write!(formatter, "{}", self.0)
    }
}

fn fail<T>(message: String) -> Result<T, MeasureError> {
    Err(MeasureError(message))
}

/// Columns that ngspice's `wrdata` wrote with one time scale and vector names.
#[derive(Clone, Debug, PartialEq)]
pub struct Waveform {
    pub time: Vec<f64>,
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

impl Waveform {
    pub fn parse(text: &str, source: &str) -> Result<Waveform, MeasureError> {
        let mut lines = text
            .lines()
            .enumerate()
            .filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else {
            return fail(format!("{source}: no data"));
        };
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.first().map(String::as_str) != Some("time") || names.len() < 2 {
            return fail(format!(
                "{source}: header '{header}' does not start with time"
            ));
        }

        let mut time = Vec::new();
        let mut columns = vec![Vec::new(); names.len() - 1];
        for (number, line) in lines {
            let values: Vec<f64> = line
                .split_whitespace()
                .map(str::parse)
                .collect::<Result<_, _>>()
                .map_err(|_| {
                    MeasureError(format!(
                        "{source}:{}: cannot read '{}'",
                        number + 1,
                        line.trim()
                    ))
                })?;
            if values.len() != names.len() {
                return fail(format!(
                    "{source}:{}: {} values for {} names",
                    number + 1,
                    values.len(),
                    names.len()
                ));
            }
            if time.last().is_some_and(|&last| values[0] < last) {
                return fail(format!("{source}:{}: time runs backwards", number + 1));
            }
            time.push(values[0]);
            for (column, value) in columns.iter_mut().zip(&values[1..]) {
                column.push(*value);
            }
        }
        if time.len() < 2 {
            return fail(format!("{source}: fewer than two time points"));
        }
        Ok(Waveform {
            time,
            names: names[1..].to_vec(),
            columns,
        })
    }

    pub fn column(&self, name: &str) -> Result<&[f64], MeasureError> {
        match self.names.iter().position(|candidate| candidate == name) {
            Some(index) => Ok(&self.columns[index]),
            None => fail(format!("no vector {name} in the waveform")),
        }
    }

    pub fn end(&self) -> f64 {
        *self.time.last().unwrap()
    }

    /// Value at time t, by linear interpolation.
    pub fn value_at(&self, values: &[f64], t: f64) -> Result<f64, MeasureError> {
        if t < self.time[0] || t > self.end() + END_TOLERANCE * self.end() {
            return fail(format!("{t:e} s lies outside the simulated time"));
        }
        let t = t.min(self.end());
        let index = self
            .time
            .partition_point(|&sample| sample <= t)
            .clamp(1, self.time.len() - 1);
        let (t0, t1) = (self.time[index - 1], self.time[index]);
        if t1 == t0 {
            return Ok(values[index]);
        }
        Ok(values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0))
    }

    /// First time within the window at which the values pass the level in the given direction.
    pub fn crossing(
        &self,
        values: &[f64],
        level: f64,
        rising: bool,
        window: (f64, f64),
    ) -> Result<f64, MeasureError> {
        let (start, stop) = window;
        for index in 1..self.time.len() {
            let (t0, t1) = (self.time[index - 1], self.time[index]);
            if t1 < start {
                continue;
            }
            if t0 > stop {
                break;
            }
            let (v0, v1) = (values[index - 1], values[index]);
            let passes = if rising {
                v0 < level && v1 >= level
            } else {
                v0 > level && v1 <= level
            };
            if passes {
                let t = t0 + (level - v0) * (t1 - t0) / (v1 - v0);
                if t >= start && t <= stop {
                    return Ok(t);
                }
            }
        }
        let sense = if rising { "rise" } else { "fall" };
        fail(format!(
            "no {sense} through {level:.4} V between {start:e} and {stop:e} s"
        ))
    }

    /// Integral over the window, by the trapezoid rule with interpolated ends.
    pub fn integral(&self, values: &[f64], window: (f64, f64)) -> Result<f64, MeasureError> {
        let (start, stop) = window;
        let mut samples = vec![(start, self.value_at(values, start)?)];
        for (index, &t) in self.time.iter().enumerate() {
            if t > start && t < stop {
                samples.push((t, values[index]));
            }
        }
        samples.push((stop, self.value_at(values, stop)?));
        Ok(samples
            .windows(2)
            .map(|pair| (pair[1].0 - pair[0].0) * (pair[1].1 + pair[0].1) / 2.0)
            .sum())
    }
}

/// One input edge, the window in which its output must finish, and the supply current at the operating point after it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Event {
    pub start: f64,
    pub stop: f64,
    pub input_rises: bool,
    pub output_rises: bool,
    pub vdd: f64,
    pub load_farads: f64,
    pub leakage_current: f64,
}

/// Delay and transition in seconds, energy in joules, input charge in coulombs.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct EventFigures {
    pub delay: f64,
    pub transition: f64,
    pub internal_energy: f64,
    pub input_charge: f64,
}

/// Vector names of one point's waveform.
pub struct Probes<'a> {
    pub input: &'a str,
    pub output: &'a str,
    pub supply_current: &'a str,
    pub input_current: &'a str,
}

/// Measures one event by the library's thresholds: delay at 50 %, transition from 20 % to 80 %.
pub fn event(
    waveform: &Waveform,
    probes: &Probes,
    event: &Event,
) -> Result<EventFigures, MeasureError> {
    let input = waveform.column(probes.input)?;
    let output = waveform.column(probes.output)?;
    let supply = waveform.column(probes.supply_current)?;
    let input_current = waveform.column(probes.input_current)?;
    let window = (event.start, event.stop);
    if event.stop > waveform.end() * (1.0 + END_TOLERANCE) {
        return fail(format!(
            "the window ends at {:e} s, after the simulation",
            event.stop
        ));
    }

    // Delay and transition
    let half = event.vdd / 2.0;
    let input_half = waveform.crossing(input, half, event.input_rises, window)?;
    let output_half = waveform.crossing(output, half, event.output_rises, window)?;
    let low = waveform.crossing(output, 0.2 * event.vdd, event.output_rises, window)?;
    let high = waveform.crossing(output, 0.8 * event.vdd, event.output_rises, window)?;

    // Time points inside the edge
    let (first, last) = (low.min(high), low.max(high));
    let samples = waveform
        .time
        .iter()
        .filter(|&&t| t > first && t < last)
        .count();
    if samples < EDGE_SAMPLES {
        return fail(format!(
            "the output's 20 % to 80 % edge of {:.2} ps holds {samples} time points, fewer than {EDGE_SAMPLES}",
            (last - first) * 1e12
        ));
    }

    // Settling at the end of the window
    let target = if event.output_rises { event.vdd } else { 0.0 };
    let last = waveform.value_at(output, event.stop)?;
    if (last - target).abs() > SETTLED_SHARE * event.vdd {
        return fail(format!(
            "output at {last:.4} V at the end of its window, {target} V expected"
        ));
    }

    // Energy from the supply, less leakage and the load's charge. The leakage comes from the operating point,
    // because the current at the window's last sample can carry numerical ringing far above it.
    let delivered = -event.vdd * waveform.integral(supply, window)?;
    let leakage = -event.vdd * event.leakage_current * (event.stop - event.start);
    let load = if event.output_rises {
        event.load_farads * event.vdd * event.vdd
    } else {
        0.0
    };

    Ok(EventFigures {
        delay: output_half - input_half,
        transition: (high - low).abs(),
        internal_energy: delivered - leakage - load,
        input_charge: -waveform.integral(input_current, window)?,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An inverter-like waveform: the input ramps up over 0.1 ns from 1 ns and the output falls
    /// linearly from `fall_start` over `fall_time`.
    fn ramp_waveform(fall_start: f64, fall_time: f64, stop: f64) -> Waveform {
        sampled_waveform(fall_start, fall_time, stop, 2000)
    }

    /// As `ramp_waveform`, with the given number of equal time steps.
    fn sampled_waveform(fall_start: f64, fall_time: f64, stop: f64, steps: usize) -> Waveform {
        let mut text = String::from("time v(in_a) v(out_y) i(vpwr) i(vin_a)\n");
        for step in 0..=steps {
            let t = stop * step as f64 / steps as f64;
            let input = (1.8 * (t - 1e-9) / 0.1e-9).clamp(0.0, 1.8);
            let output = 1.8 - (1.8 * (t - fall_start) / fall_time).clamp(0.0, 1.8);
            let current = if (1e-9..1.1e-9).contains(&t) {
                -1e-5
            } else {
                -1e-12
            };
            let input_current = if (1e-9..1.1e-9).contains(&t) {
                -1.8e-5
            } else {
                0.0
            };
            text.push_str(&format!(
                "{t:e} {input} {output} {current:e} {input_current:e}\n"
            ));
        }
        Waveform::parse(&text, "ramp").unwrap()
    }

    fn probes() -> Probes<'static> {
        Probes {
            input: "v(in_a)",
            output: "v(out_y)",
            supply_current: "i(vpwr)",
            input_current: "i(vin_a)",
        }
    }

    fn falling(stop: f64) -> Event {
        Event {
            start: 0.9e-9,
            stop,
            input_rises: true,
            output_rises: false,
            vdd: 1.8,
            load_farads: 1e-15,
            leakage_current: -1e-12,
        }
    }

    #[test]
    fn measures_delay_transition_energy_and_charge() {
        eprintln!("measuring a synthetic falling edge");
        let waveform = ramp_waveform(1.04e-9, 0.2e-9, 3e-9);
        let figures = event(&waveform, &probes(), &falling(2.9e-9)).unwrap();
        assert!(
            (figures.delay - 0.09e-9).abs() < 1e-13,
            "delay {}",
            figures.delay
        );
        assert!(
            (figures.transition - 0.12e-9).abs() < 1e-13,
            "transition {}",
            figures.transition
        );
        assert!(
            (figures.internal_energy - 1.8e-15).abs() < 4e-17,
            "energy {}",
            figures.internal_energy
        );
        assert!(
            (figures.input_charge - 1.8e-15).abs() < 4e-17,
            "charge {}",
            figures.input_charge
        );
    }

    #[test]
    fn takes_leakage_from_the_operating_point() {
        eprintln!("checking that a ringing last sample leaves the energy alone, and the operating point's current does not");
        let waveform = ramp_waveform(1.04e-9, 0.2e-9, 3e-9);
        let quiet = event(&waveform, &probes(), &falling(3e-9)).unwrap();

        // 1 uA of ringing on the last sample, where the leakage is 1 pA
        let mut ringing = waveform.clone();
        let supply = ringing
            .names
            .iter()
            .position(|name| name == "i(vpwr)")
            .unwrap();
        *ringing.columns[supply].last_mut().unwrap() = -1e-6;
        let rung = event(&ringing, &probes(), &falling(3e-9)).unwrap();
        let gained = rung.internal_energy - quiet.internal_energy;
        assert!(
            (gained - 1.8 * 1e-6 * 0.75e-12).abs() < 1e-20,
            "gained {gained}"
        );

        // 1 nA at the operating point takes 1.8 V times 1 nA times the 2.1 ns window
        let leaking = event(
            &waveform,
            &probes(),
            &Event {
                leakage_current: -1e-9,
                ..falling(3e-9)
            },
        )
        .unwrap();
        let lost = quiet.internal_energy - leaking.internal_energy;
        assert!(
            (lost - 1.8 * (1e-9 - 1e-12) * 2.1e-9).abs() < 1e-24,
            "lost {lost}"
        );
    }

    #[test]
    fn fails_an_edge_of_too_few_time_points() {
        eprintln!("checking output edges that hold 10 and 9 time points 1 ps apart");
        let steps = 3000;
        let ten = sampled_waveform(1.0405e-9, 16.67e-12, 3e-9, steps);
        let nine = sampled_waveform(1.0405e-9, 15e-12, 3e-9, steps);
        assert!(event(&ten, &probes(), &falling(2.9e-9)).is_ok());
        let refused = event(&nine, &probes(), &falling(2.9e-9));
        assert!(
            matches!(refused, Err(MeasureError(ref message)) if message.contains("holds 9 time points")),
            "{refused:?}"
        );
    }

    #[test]
    fn fails_an_edge_just_past_its_window() {
        eprintln!("checking an output that reaches 20 % just after its window");
        let waveform = ramp_waveform(1.04e-9, 0.2e-9, 3e-9);

        // The output passes 20 % of the supply at 1.20 ns
        let inside = event(
            &waveform,
            &probes(),
            &Event {
                stop: 1.2016e-9,
                ..falling(0.0)
            },
        );
        let past = event(
            &waveform,
            &probes(),
            &Event {
                stop: 1.1984e-9,
                ..falling(0.0)
            },
        );
        assert!(
            matches!(inside, Err(MeasureError(ref message)) if message.contains("end of its window"))
        );
        assert!(
            matches!(past, Err(MeasureError(ref message)) if message.contains("no fall through 0.3600"))
        );
    }

    #[test]
    fn fails_an_output_that_has_not_settled() {
        eprintln!("checking outputs 1.5 % and 0.75 % above ground at the end of their windows");
        let waveform = ramp_waveform(1.04e-9, 0.2e-9, 3e-9);
        let figures = event(
            &waveform,
            &probes(),
            &Event {
                stop: 1.237e-9,
                ..falling(0.0)
            },
        );
        assert!(figures.is_err());
        assert!(event(
            &waveform,
            &probes(),
            &Event {
                stop: 1.2385e-9,
                ..falling(0.0)
            }
        )
        .is_ok());
    }

    #[test]
    fn fails_a_window_past_the_simulation() {
        eprintln!("checking a window that outruns the transient");
        let waveform = ramp_waveform(1.04e-9, 0.2e-9, 3e-9);
        assert!(event(&waveform, &probes(), &falling(3.1e-9)).is_err());
    }

    #[test]
    fn fails_the_wrong_direction() {
        eprintln!("checking that a rising output is not taken for a falling one");
        let waveform = ramp_waveform(1.04e-9, 0.2e-9, 3e-9);
        let rising = Event {
            output_rises: true,
            ..falling(2.9e-9)
        };
        assert!(event(&waveform, &probes(), &rising).is_err());
    }

    #[test]
    fn refuses_garbled_waveforms() {
        eprintln!("checking that garbled waveform files fail");
        assert!(Waveform::parse("", "empty").is_err());
        assert!(Waveform::parse("v(a) time\n0 0\n1 1\n", "no time").is_err());
        assert!(Waveform::parse("time v(a)\n0 0\n1e-9\n", "short line").is_err());
        assert!(Waveform::parse("time v(a)\n0 0\n1e-9 x\n", "word").is_err());
        assert!(Waveform::parse("time v(a)\n1e-9 0\n0 1\n", "backwards").is_err());
        let waveform = Waveform::parse("time v(a)\n0 0\n1e-9 1\n", "good").unwrap();
        assert!(waveform.column("v(b)").is_err());
    }
}
