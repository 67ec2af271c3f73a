use spar_weave::design::sizing::{folded_cascode, InputVgs, Kprime, Lambda, Spec};

/// The example of Design & Analysis of Folded Cascode OTA, section 3.3, as section 3.4 works it.
fn worked_example() -> Spec {
    Spec {
        slew_rate: 10e6,
        load: 10e-12,
        gbw: 7e6,
        fold_factor: 1.25,
        vdd: 2.5,
        vss: -2.5,
        vsat_p: (2.5 - 2.0) / 2.0,
        vsat_n: (-2.0 + 2.5) / 2.0,
        vin_min: -1.5,
        vin_max: 2.5,
        input_vgs: InputVgs::SquareLaw { vt1: 0.62249 },
        vt1: 0.62249,
        tail_margin: 0.0,
        drop_r1: 0.25,
        drop_r2: 0.25,
        bias_fraction: 1.0,
        ibias: 0.0,
        whole_tail_ratio: false,
        input_area: 0.0,
        input_length: 1e-6,
        k: Kprime::two(6.322664e-5, 2.63544e-5),
        lambda: Lambda::one(0.01),
    }
}

fn four_figures(x: f64) -> String {
    format!("{x:.3e}")
}

#[track_caller]
fn holds(actual: f64, expected: f64) {
    assert_eq!(four_figures(actual), four_figures(expected), "{actual} against {expected}");
}

#[test]
fn worked_example_of_section_3_4() {
    let sized = folded_cascode(&worked_example()).unwrap();
    holds(sized.i3, 100e-6);
    holds(sized.i4, 125e-6);
    holds(sized.i5, 125e-6);
    holds(sized.s[5], 151.78);
    holds(sized.s[4], 151.78);
    holds(sized.s[6], 91.066);
    holds(sized.s[8], 37.9586);
    holds(sized.s[10], 37.9586);
    holds(sized.r1, 2000.0);
    holds(sized.s[1], 30.5956);
    holds(sized.power, 1.875e-3);
}

#[test]
fn worked_example_where_the_thesis_arithmetic_departs() {
    // values from the thesis's own equations; section 3.4 prints 140.092, 2000, 10.2, 175.115 and 118668
    let sized = folded_cascode(&worked_example()).unwrap();
    holds(sized.s[3], 140.31);
    holds(sized.r2, 0.25 / 75e-6);
    holds(sized.s4_common_mode, 24.48);
    holds(sized.s[12], 175.39);
    holds(sized.gm1, 439.8e-6);
    holds(sized.k_factor, 2.3333);
    holds(sized.r_out, 320e6);
    holds(sized.gain, 91483.0);
}

#[test]
fn slew_rate_must_be_positive() {
    let mut spec = worked_example();
    spec.slew_rate = -10e6;
    let e = folded_cascode(&spec).unwrap_err();
    assert!(e.0.contains("slew rate"), "{e}");
    spec.slew_rate = 0.0;
    assert!(folded_cascode(&spec).is_err());
    spec.slew_rate = 1e3;
    assert!(folded_cascode(&spec).is_ok());
}

#[test]
fn fold_factor_must_exceed_one() {
    let mut spec = worked_example();
    for factor in [1.0, 0.8, -1.25, f64::NAN] {
        spec.fold_factor = factor;
        let e = folded_cascode(&spec).unwrap_err();
        assert!(e.0.contains("fold factor"), "{e}");
    }
    spec.fold_factor = 1.0001;
    assert!(folded_cascode(&spec).is_ok());
}

#[test]
fn saturation_voltage_must_leave_room_in_the_supply() {
    let mut spec = worked_example();
    spec.vsat_p = 6.0;
    let e = folded_cascode(&spec).unwrap_err();
    assert!(e.0.contains("PMOS saturation voltage"), "{e}");
    spec.vsat_p = 2.5;
    assert!(folded_cascode(&spec).is_err());
    spec.vsat_p = 2.49;
    assert!(folded_cascode(&spec).is_ok());
    spec.vsat_p = 0.25;
    spec.vsat_n = 2.5;
    assert!(folded_cascode(&spec).unwrap_err().0.contains("NMOS saturation voltage"));
}

#[test]
fn tail_without_headroom_is_refused() {
    let mut spec = worked_example();
    spec.vin_min = -2.5 + 0.62249 + 0.2;
    let e = folded_cascode(&spec).unwrap_err();
    assert!(e.0.contains("tail source"), "{e}");
}

#[test]
fn zero_or_missing_kprime_is_refused() {
    let mut spec = worked_example();
    spec.k.fold = 0.0;
    assert!(folded_cascode(&spec).unwrap_err().0.contains("fold"));
    spec.k.fold = f64::NAN;
    assert!(folded_cascode(&spec).is_err());
}

#[test]
fn whole_tail_ratio_rounds_to_the_nearest_multiple() {
    let mut spec = worked_example();
    spec.ibias = 10e-6;
    spec.whole_tail_ratio = true;
    spec.load = 10.3e-12;
    holds(folded_cascode(&spec).unwrap().i3, 100e-6);
    spec.load = 10.6e-12;
    holds(folded_cascode(&spec).unwrap().i3, 110e-6);
    spec.ibias = 0.0;
    assert!(folded_cascode(&spec).is_err());
}

#[test]
fn input_area_sets_a_floor_under_s1() {
    let mut spec = worked_example();
    spec.input_area = 80e-12;
    spec.input_length = 1e-6;
    let sized = folded_cascode(&spec).unwrap();
    holds(sized.s[1], 80.0);
    holds(sized.s1_bandwidth, 30.5956);
    spec.input_length = 0.0;
    assert!(folded_cascode(&spec).is_err());
}
