#pragma once

#include "bench/sweep.h"

namespace dd::test {

// method (d) by hand, apart from the product's difference_sweep: (a) and (b) of the transistor
// run less those of the playback by both routes, and no (c)
inline bench::SweepResult hand_difference(const bench::SweepResult& transistor, const bench::SweepResult& ibis)
{
    bench::SweepResult out = transistor;
    for (std::size_t i = 0; i < out.points.size(); ++i) {
        for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
            bool rise = edge == measure::Edge::Rise;
            bench::EdgePoint& edge_point = rise ? out.points[i].rise : out.points[i].fall;
            const bench::EdgePoint& played = rise ? ibis.points[i].rise : ibis.points[i].fall;
            for (bench::Method method : {bench::Method::A, bench::Method::B}) {
                bench::MethodDelay& delay = method == bench::Method::A ? edge_point.a : edge_point.b;
                const bench::MethodDelay& other = played.method(method);
                delay.meas = *delay.meas - *other.meas;
                delay.own = *delay.own - *other.own;
            }
            edge_point.c = bench::MethodDelay();
            edge_point.c.excluded = "method (d) is taken at the pad thresholds of (a) and (b) alone";
        }
    }
    return out;
}

}
