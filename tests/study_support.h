#pragma once

#include "study/sweep.h"

namespace dd::test {

// method (d) by hand, apart from the product's difference_sweep: (a) and (b) of the transistor
// run less those of the playback by both routes, and no (c)
inline study::SweepResult hand_difference(const study::SweepResult& transistor, const study::SweepResult& ibis)
{
    study::SweepResult out = transistor;
    for (std::size_t i = 0; i < out.points.size(); ++i) {
        for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
            bool rise = edge == measure::Edge::Rise;
            study::EdgePoint& edge_point = rise ? out.points[i].rise : out.points[i].fall;
            const study::EdgePoint& played = rise ? ibis.points[i].rise : ibis.points[i].fall;
            for (study::Method method : {study::Method::A, study::Method::B}) {
                study::MethodDelay& delay = method == study::Method::A ? edge_point.a : edge_point.b;
                const study::MethodDelay& other = played.method(method);
                delay.meas = *delay.meas - *other.meas;
                delay.own = *delay.own - *other.own;
            }
            edge_point.c = study::MethodDelay();
            edge_point.c.excluded = "method (d) is taken at the pad thresholds of (a) and (b) alone";
        }
    }
    return out;
}

}
